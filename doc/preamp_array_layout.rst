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

- the AVSS bus: the Metal1 rail with its substrate tie, Metal2 to Metal5
  over it, and TopMetal1 over the rail and the tail row;
- the tail row: the two tails of each preamp share one diffusion between the
  two halves of the preamp's own footer, with a dummy tail at each end and
  the bias pull-down beyond the left one;
- a channel of M4 tracks for bias, pd, pdb and the 17 taps;
- the pair row: pair A left and pair B right of each slice centre, with a
  dummy pair at each end and a substrate tie at every slice boundary;
- the vinp and vinn buses;
- the resistor row: the loads over the slice centres, the averaging resistors
  between the slices, all at one pitch, with two dummies at each end;
- the AVDD bus on Metal2 to Metal5, with a TopMetal1 bus that reaches down
  over the resistor row, and two M4 tracks above it for the middle nodes of
  the two crossed closure resistors.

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

Foot and supply nets
--------------------

Each preamp has its own footer (XM7 in ``vibfa_preamp``, 13.84u/0.13u with
four fingers, 25 uA/um like the reference's footer), so no tail current runs
along the array. Its two halves stand beside the preamp's tail diffusion,
each with its drain in the middle. The foot is an M2 plate over the lower
3 um of the fingers, with a column of six Via1 cuts on every tail source and
every footer drain, and the footer sources drop straight onto the AVSS rail.

The AVSS bus is the Metal1 rail (3.8 um tall) with Metal2 to Metal5 strips
over it, joined by Via1 to Via4 in five rows every micron and by TopVia1 in
three rows to a TopMetal1 bus of 12.8 um that covers the rail and the tail
row, 381.6 um long. The AVDD bus is a 4 um band of Metal2 to Metal5, joined
in the same way to a TopMetal1 bus of 14 um that reaches down over the
resistor row, 357.6 um long. Each load reaches the band on an M1 stub with a
column of seven Via1 cuts. The TopMetal1 buses are where the supply enters
the array, and we take it to enter at both ends of each, as the macro's
supply ring would feed them. Pins along the buses can only lower the drops
below. The closure tracks sit 3 um and 11 um above the AVDD band, clear of
its metal.

``python3 -m vibfa.buses`` reads each net from the GDS as KLayout connects
it, from a probe point that the layout script writes to
``build/gds/vibfa_preamp_array.buses.json`` with the place of every tap
(the footer sources on the rail, the loads' stubs, the tail sources on each
foot plate) and of every feed (the ends of the TopMetal1 buses, the footer
drains). It models each net along x, with the width of every level at each x
and the via cuts where they stand, draws each preamp's current from its taps,
and holds the feeds at 0 V. The currents come from an operating point of the
schematic array at mid-scale with 100 uA into ``vibfa_bias``. Typical takes
the kit's target resistances at 27 C; the other corners take the maximum of
the kit's range (Metal2 to Metal5 103 mOhm/sq, TopMetal1 21 mOhm/sq, Via1 to
Via4 20 Ohm, TopVia1 4 Ohm), raised by the temperature coefficient at 85 C
(SG13G2 Process Specification, sections on resistances and on contact and
via resistances). The AVDD figures take the whole tail current through the
loads. In the converter the output sources carry a fifth of it from AVDD
outside the array, so the loads carry less.

Figures from ``make layout`` and then ``python3 -m vibfa.buses
build/gds/vibfa_preamp_array.gds build/gds/vibfa_preamp_array.buses.json
typical slow_cold fast_hot ff_lowv_hot`` on the drawn array. The worst drop is
at the farthest tap from a feed, and the spread is the difference between the
taps, which is what shifts one preamp against another.

.. list-table::
   :header-rows: 1

   * - Corner
     - Array current
     - AVSS worst, spread
     - AVDD worst, spread
     - Footer to tail worst, spread
   * - typical
     - 5.82 mA
     - 0.51, 0.26 mV
     - 0.67, 0.23 mV
     - 0.53, 0.14 mV
   * - slow_cold
     - 5.62 mA
     - 0.71, 0.32 mV
     - 1.10, 0.27 mV
     - 1.12, 0.28 mV
   * - fast_hot
     - 6.01 mA
     - 0.85, 0.40 mV
     - 1.26, 0.34 mV
     - 1.20, 0.30 mV
   * - ff_lowv_hot
     - 5.96 mA
     - 0.85, 0.40 mV
     - 1.26, 0.34 mV
     - 1.19, 0.30 mV

Most of the foot's drop is in its two via columns at the maximum via
resistance. The kit's DC limits at 105 C (SG13G2 Process Specification,
section on maximum current densities) are 1 mA/um on Metal1, 2 mA/um on
Metal2 to Metal5, 15 mA/um on TopMetal1, 0.36 mA in a Metal1 line narrower
than 0.36 um, 0.4 mA a Via1 to Via4 cut and 1.4 mA a TopVia1 cut. The
largest figures of the same run, all at fast_hot, are far inside them:

.. list-table::
   :header-rows: 1

   * - Net
     - Lines
     - Narrowest piece
     - Vias, a cut
   * - AVSS
     - TopMetal1 0.235 mA/um, Metal1 0.068 mA/um, Metal2 to Metal5 at most 0.047 mA/um
     - footer source stripe, 0.088 mA
     - TopVia1 0.015 mA, Via1 to Via4 at most 0.004 mA
   * - AVDD
     - TopMetal1 0.214 mA/um, Metal2 0.079 mA/um, Metal3 to Metal5 at most 0.037 mA/um
     - load stub (0.3 um Metal1), 0.177 mA
     - Via1 0.025 mA, TopVia1 0.015 mA
   * - foot
     - Metal2 0.059 mA/um
     - tail source stripe, 0.177 mA
     - Via1 0.029 mA

Layers
------

.. list-table::
   :header-rows: 1

   * - Layer
     - Use
   * - Metal1
     - device stripes, gate bars, resistor stubs, AVSS rail
   * - Metal2
     - straps across the fingers, foot plates, jumpers at the resistor ends,
       AVSS and AVDD buses
   * - Metal3
     - vertical lines of each slice (outputs, tails, gate risers), AVSS and
       AVDD buses
   * - Metal4
     - horizontal buses (inputs, taps, bias, pd, pdb), closure runs and
       middle tracks, AVSS and AVDD buses
   * - Metal5
     - AVSS and AVDD buses
   * - TopMetal1
     - AVSS and AVDD buses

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
averaging, 12.6 kOhm closures, a footer for each preamp and the TopMetal1
supply buses), which ended SIGNOFF PASS:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - From
   * - area
     - 435.0 x 126.1 um (54880 um2)
     - layout
   * - wiring capacitance
     - 3582 fF
     - extracted
   * - bandwidth, typical
     - 239.2 MHz
     - extracted
   * - bandwidth, slow_cold
     - 216.4 MHz
     - extracted
   * - bandwidth, fast_hot
     - 279.1 MHz
     - extracted

The worst output is 0, at the low end (x = 2), at slow_cold. The shared
footer and its 0.4 um foot strap that the array had before gave 236.9,
214.7 and 278.5 MHz and 3376 fF in the same run, on a 122.2 um tall array. The pairs set a pitch of
17.9 um, so the row is 0.3 mm long. Every output carries about 30 fF of
wiring. About 16 fF of that couples the drain stripes of the PCell to the
source stripes (the tails), and about 6.5 fF couples them to their own
gates, which no routing can remove. With the earlier 1.7 kOhm loads the
same layout gave 197 MHz at slow_cold. Trials that deleted capacitors from
that extracted netlist (no wiring on any output: 206.9 MHz) showed that
layout alone could not give the row a margin, so the loads, the averaging
and the closure were scaled down by 15% and the tails up by as much. The
preamps' gain and the crossings stay as they were.

In that run, DRC took 60 s, LVS 43 s, extraction 21 s, the bandwidth bench
102 s for its three corners and the planted fault 23 s, with two jobs on a
shared machine.

The planted fault ``tests/faults/finger_on_tap.patch`` moves one finger of
every input device onto the tap gate bar. In the run above, LVS finds 154 NMOS
groups in the layout against 120 in the schematic and fails.

Inside the converter
--------------------

The converter's benches simulate the drawn array. signoff/vibfa.toml gives
the array its layout key and, through ``extracted``, a reduced form of
Magic's netlist that ``make extracted`` writes to build/merged/ with
``python3 -m vibfa.netlist``. signoff matches that netlist against the
schematic by LVS before any bench runs. The wire loads that vibfa_frontend
carried for the inputs and the taps are gone, because the extraction now
holds them (about 320 fF on each input and 35 to 127 fF on each tap, against
the 80 fF and 30 fF that were estimated). The loads on the preamp outputs
stay, since they stand for the wires to the folders.

Magic writes every finger as a device of its own (434 MOS against 120 in the
schematic, dummies included) and 1755 capacitors, 556 of them on 94 floating
pieces of metal that it ties to ground through 1e15 Ohm. The reduction does
three things, none of which changes the circuit:

- fingers with the same four nets, width and length become one device with
  m equal to their count and the mean junction geometry of the fingers;
- dummies with drain, gate and source on one net are dropped;
- each floating net is removed by a star-mesh transform, which gives the
  same capacitance between the nets it touched.

The fingers must be written as m copies. One device with ng fingers and the
summed junction geometry looks the same to LVS, but the kit's model then
reads the geometry for the whole device and gives less drain capacitance.
For one input device by hand (AC at 100 MHz, typical) the drain measured
104.3 fF finger by finger and as m = 4, 80.3 fF as ng = 4 with summed
geometry, and 99.7 fF in the schematic's form. The array's bandwidth bench
at typical gave 236.82 MHz on Magic's netlist, 236.78 MHz on the m form and
281.8 MHz on the ng form. At slow_cold Magic's netlist and the m form both
gave 213.52 MHz.

A first reduction also moved couplings under 0.3 fF to ground. The convert
bench at typical then stopped with "timestep too small" at 1.17 ns, and it
ran through with the couplings kept (doc/failures.rst).

Each run below is one ``signoff sim signoff/vibfa.toml`` of the named bench,
with ``--samples 0`` for crossings, on a machine shared with other runs. The
two convert runs were made at different times, with other load.
The crossing times are ngspice's own, from its file times, because signoff
also extracts the array and runs LVS first (about 15 s).

.. list-table::
   :header-rows: 1

   * - Bench and corner
     - Schematic array
     - Extracted array, reduced
   * - crossings, typical
     - 9 s, worst error 0.0929 LSB
     - 9 s, worst error 0.0929 LSB
   * - convert, typical
     - 311 s, 0 code errors in 23 steps
     - 271 s, 0 code errors in 23 steps

Magic's netlist as it is took 1.8 to 2.2 times as long in an earlier trial.
By hand, the crossing sweep at typical took 24.5 s with the floating nets and
13.1 s without them (fingers merged in both), against 10.8 s for the
schematic.

With a footer in each preamp and the supply buses above, the nominal
crossing sweeps (``signoff sim signoff/vibfa.toml crossings --corner NAME
--samples 0`` after ``make extracted``, schematic blocks with the array
extracted) give a worst error of 0.092 LSB at typical, 0.093 LSB at
slow_cold, 0.180 LSB at fast_hot and 0.292 LSB at ff_lowv_hot, with all 65
crossings found and within 0.3 LSB at each corner. The array with its
shared footer gave 0.088, 0.085, 0.177 and 0.288 LSB. The extraction holds
no wire resistance, so the drops in the table above are not in these sweeps.
