Preamplifier array layout
=========================

.. image:: vibfa_preamp_array.png

The array is drawn by ``layout/vibfa_preamp_array.py`` from the kit's PCells
(SG13_dev nmos, rppd, rsil and ptap1). The script reads every device's size from
``spice/vibfa_preamp_array.sp`` and ``spice/vibfa_preamp.sp`` and finds each
device by its nets, so a resized schematic only needs ``make layout`` again.
It writes ``build/gds/vibfa_preamp_array.gds`` and the picture above.

Floorplan
---------

Every preamp is a vertical slice, and the 17 slices are plain copies at one
pitch, so every device has the same orientation. From the bottom up:

- the AVSS rail with its substrate tie;
- the tail row: the two tails of each preamp share one diffusion, and the
  footer is split into two halves at the ends of the row, with a dummy tail
  between each half and the preamps;
- a channel of M4 tracks for bias, pd, pdb and the 17 taps;
- the pair row: pair A left and pair B right of each slice centre, with a
  dummy pair at each end and a substrate tie at every slice boundary;
- the vinp and vinn buses;
- the resistor row: the loads over the slice centres, the averaging resistors
  between the slices, all at one pitch, with two dummies at each end;
- the AVDD bus, with two M4 tracks above it for the middle nodes of the
  two crossed closure resistors.

Each closure resistor is split into two half meanders, which stand as
columns beside the two ends of the array.

The two devices of a pair share their sources. Their drains are grouped in
pairs of fingers in the order ABBA, so with 4 fingers each (40 um fingers)
the devices are common-centroid about the middle of the pair. The input gate
of each pair is contacted at the top and the tap gate at the bottom. The two
tails of a preamp are interleaved in the same way.

An averaging resistor joins its outer slice at its bottom end and its inner
slice at its top end, so the resistor row is mirror-symmetric about preamp 8.
The outn and outp jumpers at either end of the row are 2.5 um apart, because
they run side by side for half a pitch.

The closure resistors are rsil, whose PCell has no bends. The schematic
writes each closure as its 12 straight segments of 96.5 um in series
(XRtp1 to XRtp12 and XRtn1 to XRtn12), which is exactly what is drawn and
extracted, so LVS sees the same 12 devices on both sides. The chain is
15.80 kOhm at typical, against 15.71 kOhm for one bent rsil with b=11 (one
operating point at 0.1 V in ngspice on the kit's res_typ model).

The layout script follows each chain from its output on preamp 0 to its
output on preamp 16 and draws it as two PCells of 6 segments. With an even
segment count both ends of a half meander sit at its top, so each column
has one end for its output and one for the middle node of the chain. The
closure from outp0 to outn16 takes the outer columns on both sides, the one
from outn0 to outp16 the inner columns, and the two sides are mirror
images about preamp 8. Each output reaches its column on one M4 run at the
height of its own low jumper. The middle nodes rise on M3 to their tracks
over the AVDD bus, which are 8 um apart because the two middle nodes swing
in opposite senses.

Note that a middle node is not free to load. At 200 MHz its 34 fF is about
23 kOhm, not large against the 8 kOhm of closure between it and each
output, so the outputs still feel much of it (see the trials below).

Layers
------

.. list-table::
   :header-rows: 1

   * - Layer
     - Use
   * - Metal1
     - device stripes, gate bars, resistor stubs, AVSS rail
   * - Metal2
     - straps across the fingers, jumpers at the resistor ends, AVDD bus
   * - Metal3
     - vertical lines of each slice (outputs, tails, gate risers)
   * - Metal4
     - horizontal buses (inputs, taps, bias, pd, pdb), closure runs and
       middle tracks

Every port is labelled in the top cell: the outputs on their M3 lines, the
buses on M4, AVDD on M2 and AVSS on the rail.

The pairs sit more than 20 um above the rail, which the latch-up rule (LU.b)
does not allow without a closer tie, so each slice boundary in the pair row
has its own substrate tie.

Sign-off
--------

``signoff run signoff/vibfa_preamp_array.toml`` runs DRC, LVS, extraction and
the bandwidth row on the extracted netlist at the three corners. The
bandwidth bench drives the inputs through 50 Ohm at 0.8 V common mode, the
taps through a 16 x 59 Ohm string, and the bias from ``vibfa_bias`` itself,
fed with 100 uA. Each output carries a folder pair (40u/0.5u, 4 fingers), a
coarse delay pair (6u/0.5u) on preamps 3, 6, 9, 12 and 15, and 30 fF of
wire. The post script takes the
outputs whose low-frequency gain is at least half the largest, because an
output far from its crossing has almost no gain, and its response is then
coupling through the gate capacitances.

Figures from one ``signoff run signoff/vibfa_preamp_array.toml -j 2`` on
the four-finger pairs (160u/0.5u, ng=4) and the split closure:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - From
   * - area
     - 435.0 x 146.0 um (63525 um2)
     - layout
   * - wiring capacitance
     - 3481 fF
     - extracted
   * - bandwidth, typical
     - 222.6 MHz
     - extracted
   * - bandwidth, slow_cold
     - 197.0 MHz, under the 200 MHz row
     - extracted
   * - bandwidth, fast_hot
     - 249.9 MHz
     - extracted

The schematic gives 247.5, 218.8 and 282.0 MHz at the same corners
(``signoff sim`` with ``--schematic``, one corner a run). The slow_cold row
is missed on the extracted netlist and stands in the pending list. Its worst
output is 0, at the low end (x = 2), where the schematic also has its worst
output. The middle outputs reach 234 MHz at slow_cold.

The pairs now set a pitch of 17.9 um, so the row is 0.3 mm long. Every
output carries 29 to 32 fF of wiring. About 16 fF of that couples the drain
stripes of the PCell to the source stripes (the tails), and about 6.5 fF
couples them to their own gates. Both come with 40 um fingers of the
schematic's size and no routing can remove them. The middle node of each
closure carries about 34 fF, most of it on its track over the AVDD bus.
The inputs carry 318 and 322 fF, of which 51 fF couples vinp to vinn on
their adjacent M4 buses. The taps range from 35 fF (tap8) to 127 fF
(tap0).

Two trials on the netlist of an earlier run of the same floorplan (with the
middle tracks 2.5 um apart, 196.0 MHz at slow_cold) show how far wiring
alone can go. We removed capacitors from the extracted netlist and ran the
bandwidth bench at slow_cold through a scratch configuration in build/:

.. list-table::
   :header-rows: 1

   * - Extracted netlist
     - Worst output at slow_cold
   * - as extracted
     - 196.0 MHz
   * - no wiring on the closures' inner nodes
     - 200.9 MHz
   * - no wiring on any output
     - 206.9 MHz

With no wiring at all on the outputs, the end outputs would still miss a
5% margin. The 200 MHz row with margin needs a change in the circuit at the
end of the array, not only in the layout.

In the same run, DRC took 34 s, LVS 34 s, extraction 22 s, the bandwidth
bench 82 s for its three corners and the planted fault 18 s, 1 min 41 s in
all with two jobs. The machine was shared with other simulations. The
extracted netlist holds 386 MOS and 1731 capacitors.

The planted fault ``tests/faults/finger_on_tap.patch`` moves one finger of
every input device onto the tap gate bar. In the run above, LVS finds 138 NMOS
groups in the layout against 104 in the schematic and fails.

Inside the converter
--------------------

The converter does not simulate the drawn array in its sign-off yet. In a
trial, we gave the array its layout key in signoff/vibfa.toml (a
``[[cell]]`` entry, with vibfa_preamp still a schematic cell) and removed
the wire loads of vibfa_core on the inputs (Cw_vinp, Cw_vinn) and on the
taps (Cw_tap1 to Cw_tap15), which the extraction covers. The output loads
(Cw_pre_*) stay, because they stand for the wires to the folders. Each run
below is one ``signoff sim signoff/vibfa.toml`` of the named bench, with
``--samples 0`` for crossings. The schematic runs used the same edited
vibfa_core.

.. list-table::
   :header-rows: 1

   * - Bench and corner
     - Schematic array
     - Extracted array
   * - crossings, typical
     - 42 s, worst error 0.1091 LSB
     - 76 s, worst error 0.1091 LSB
   * - crossings, slow_cold
     - 47 s, worst error 0.1162 LSB
     - 106 s, worst error 0.1162 LSB
   * - convert, typical
     - 432 s, 0 code errors in 23 steps
     - 817 s, 0 code errors in 23 steps

The runs shared the machine with other simulations, one or two at a time.
Every run was clean. At slow_cold the operating point of the crossing sweep
needs dynamic gmin stepping with either array, and it completes. No
singular matrix was seen with the closure written as 12 segments in both
netlists. During gmin stepping the extracted run prints vmax warnings of
the kit's resistor model on the array's resistors and on others, which the
schematic run does not print.

The extracted array takes 1.8 to 2.2 times as long as the schematic. Its
netlist holds every finger as its own device (386 MOS against 104 in the
schematic) and 1731 capacitors, so the layout key stays out of
signoff/vibfa.toml until the cost is within about 1.5 times the
schematic's. A project-side netlist that joins the parallel fingers back
into one device each (the ``extracted`` key allows one that matches the
schematic and keeps at least half of Magic's capacitance) should bring the
device count back to the schematic's. It has not been tried.
