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
- the AVDD bus, then one of the two crossed closure resistors, centred on
  preamp 8;
- under the AVSS rail, the other closure resistor, mirrored.

The two devices of a pair share their sources. Their drains are grouped in
pairs of fingers in the order ABBA, repeated along the row, so with 16
fingers each the devices are common-centroid about the middle of the pair. The input gate
of each pair is contacted at the top and the tap gate at the bottom. The two
tails of a preamp are interleaved in the same way.

An averaging resistor joins its outer slice at its bottom end and its inner
slice at its top end, so the resistor row is mirror-symmetric about preamp 8.
The outn and outp jumpers at either end of the row are 2.5 um apart, because
they run side by side for half a pitch.

The closure resistors are rsil, whose PCell has no bends. A resistor with b
bends is drawn as b + 1 segments of the netlist's l, joined in series on
Metal1 at alternate ends. With 12 segments both ends of a meander face the
array, under its two outer segments, so each meander is mirror-symmetric
about preamp 8 and its two ends have the same surroundings. Each end reaches
preamp 0 or 16 through an equal length of M4. Magic extracts the segments as
12 devices, which LVS merges. Their heads make the chain 0.57% more than the
bent resistor of the netlist (15.80 against 15.71 kOhm at typical, ngspice
on the kit's model).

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
     - horizontal buses (inputs, taps, bias, pd, pdb), closure runs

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
the resized front end (pairs of 160u/0.5u with 16 fingers, rsil closure):

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - From
   * - area
     - 1226.4 x 278.6 um (341614 um2)
     - layout
   * - wiring capacitance
     - 5380 fF
     - extracted
   * - bandwidth, typical
     - 240 MHz
     - extracted
   * - bandwidth, slow_cold
     - 198 MHz, under the 200 MHz row
     - extracted
   * - bandwidth, fast_hot
     - 225 MHz
     - extracted

The schematic gives 273, 236 and 292 MHz at the same corners (``signoff sim``
with ``--schematic``, one corner a run). The slow_cold row is missed on the
extracted netlist and stands in the pending list. Its worst output is 0, at
the low end (x = 2).

The pairs set the width. Each slice is 60.1 um wide, so the row is 1.2 mm
long and the two meanders add 200 um of height for a 23 um wide column. Every
output carries 38 to 41 fF of wiring, of which about 17 fF couples its drain
stripes to the source stripes on the tails. Outputs 0 and 16 carry about
67 fF because of the closure runs to the centre. The inputs carry 535 and
542 fF, of which 166 fF couples vinp to vinn on their adjacent M4 buses. The
taps range from 54 fF (tap8) to 361 fF (tap0), most of it to the next M4
track.

The run took 9 min 40 s on a loaded machine: DRC 31 s, LVS 67 s, extraction
57 s, the bandwidth bench 550 s for its three corners and the planted fault
28 s. The extracted netlist holds 1250 MOS, and at slow_cold its operating
point needs gmin stepping, so the bench has 10 minutes a run.

The planted fault ``tests/faults/finger_on_tap.patch`` moves one finger of
every input device onto the tap gate bar. LVS finds 138 NMOS groups in the
layout against 104 in the schematic and fails.

Inside the converter
--------------------

The converter does not simulate the drawn array yet. In a trial with the
array's layout key in signoff/vibfa.toml (a ``[[cell]]`` entry, with
vibfa_preamp still a schematic cell), ``signoff sim signoff/vibfa.toml
crossings --samples 0`` ran the nominal crossing sweep:

.. list-table::
   :header-rows: 1

   * - Corner
     - Schematic array
     - Extracted array
   * - typical
     - 26 s, worst error 0.0985 LSB
     - 111 s, worst error 0.1014 LSB
   * - slow_cold
     - 34 s, worst error 0.0989 LSB
     - not finished within the bench's 5 minutes

The runs shared a loaded machine with other work. The extracted netlist holds
every finger as its own device (1250 MOS in the array alone) and its wiring
capacitors, and at slow_cold the operating point needs gmin stepping.

In the trial, the wire loads of vibfa_core on the inputs (Cw_vinp, Cw_vinn)
and on the taps (Cw_tap1 to Cw_tap15) were counted twice, since the
extraction covers those wires. They must be removed before the drawn array
goes into the converter's sign-off. The output loads (Cw_pre_*) stay, because
they stand for the wires to the folders.
