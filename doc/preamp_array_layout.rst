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
writes each closure as its 12 straight segments of 76.5 um in series
(XRtp1 to XRtp12 and XRtn1 to XRtn12), which is exactly what is drawn and
extracted, so LVS sees the same 12 devices on both sides.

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
the present array (four-finger pairs of 160u/0.5u, 1.45 kOhm loads, 2.9 kOhm
averaging, 12.6 kOhm closures), which ended with every check passed:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - From
   * - area
     - 435.0 x 122.2 um (53140 um2)
     - layout
   * - wiring capacitance
     - 3376 fF
     - extracted
   * - bandwidth, typical
     - 236.9 MHz
     - extracted
   * - bandwidth, slow_cold
     - 214.7 MHz
     - extracted
   * - bandwidth, fast_hot
     - 278.5 MHz
     - extracted

The worst output is 0, at the low end (x = 2). The pairs set a pitch of
17.9 um, so the row is 0.3 mm long. Every output carries about 30 fF of
wiring. About 16 fF of that couples the drain stripes of the PCell to the
source stripes (the tails), and about 6.5 fF couples them to their own
gates, which no routing can remove. With the earlier 1.7 kOhm loads the
same layout gave 197 MHz at slow_cold. Trials that deleted capacitors from
that extracted netlist (no wiring on any output: 206.9 MHz) showed that
layout alone could not give the row a margin, so the loads, the averaging
and the closure were scaled down by 15% and the tails up by as much. The
preamps' gain and the crossings stay as they were.

In that run, DRC took about 30 s, LVS 32 s, the bandwidth bench about a
minute for its three corners and the planted fault 22 s, 1 min 23 s in all
with two jobs on a shared machine.

The planted fault ``tests/faults/finger_on_tap.patch`` moves one finger of
every input device onto the tap gate bar. In the run above, LVS finds 138 NMOS
groups in the layout against 104 in the schematic and fails.

Inside the converter
--------------------

The converter does not simulate the drawn array in its sign-off yet. In a
trial on the array with its earlier 1.7 kOhm loads, we gave the array its
layout key in signoff/vibfa.toml (a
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
