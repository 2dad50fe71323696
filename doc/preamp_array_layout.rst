Preamplifier array layout
=========================

.. image:: vibfa_preamp_array.png

The array is drawn by ``layout/vibfa_preamp_array.py`` from the kit's PCells
(SG13_dev nmos, rppd and ptap1). The script reads every device's size from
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
- the AVDD bus, then the two crossed closure resistors, centred on preamp 8.

The two devices of a pair share their sources. Their drains are grouped in
pairs of fingers in the order ABBA, so with four fingers each the devices
come out as AABBBBAA, which is common-centroid along the row. The input gate
of each pair is contacted at the top and the tap gate at the bottom. The two
tails of a preamp are interleaved in the same way.

An averaging resistor joins its outer slice at its bottom end and its inner
slice at its top end, so the resistor row is mirror-symmetric about preamp 8.
Each closure resistor is centred on preamp 8 and reaches preamps 0 and 16
through equal lengths of M2.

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
     - horizontal buses (inputs, taps, bias, pd, pdb)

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
taps through a 16 x 59 Ohm string, and the bias from the reference diode of
``vibfa_bias``. Each output carries a folder pair, a coarse delay pair on
preamps 3, 6, 9, 12 and 15, and 30 fF of wire. The post script takes the
outputs whose low-frequency gain is at least half the largest, because an
output far from its crossing has almost no gain, and its response is then
coupling through the gate capacitances.

Figures from one ``signoff run signoff/vibfa_preamp_array.toml -j 2``:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - From
   * - area
     - 333.6 x 82.9 um (27665 um2)
     - layout
   * - wiring capacitance
     - 1910 fF
     - extracted
   * - bandwidth, typical
     - 677 MHz
     - extracted
   * - bandwidth, slow_cold
     - 640 MHz
     - extracted
   * - bandwidth, fast_hot
     - 716 MHz
     - extracted

The schematic gives 776, 739 and 819 MHz at the same corners (signoff sim
with --schematic). The whole run took 49 s: DRC 26 s, LVS 8 s, extraction
4 s, the bandwidth bench 37 s for its three corners and the planted fault
11 s. The wiring of the taps ranges from 12 fF (tap8) to 92 fF (tap0), and
the inputs carry 121 and 124 fF.

The planted fault ``tests/faults/finger_on_tap.patch`` moves one finger of
every input device onto the tap gate bar. LVS finds 138 NMOS groups in the
layout against 104 in the schematic and fails.

The script was also run on a copy of the schematic with larger devices (pairs
of 120u/0.5u with 6 fingers each, tails of 30u/1u with 4 fingers, 3u/19u loads
and 4u/40u for the two end averaging resistors). That layout had no DRC error
and matched in LVS.

Inside the converter
--------------------

The converter does not simulate the drawn array yet. In a trial with the
array's layout key in signoff/vibfa.toml, signoff sim ran the extracted
netlist inside the converter at typical:

.. list-table::
   :header-rows: 1

   * - Bench
     - Schematic array
     - Extracted array
   * - crossings (DC sweep, no mismatch)
     - 27 s, worst error 0.293 LSB
     - 55 s, worst error 0.293 LSB
   * - sine
     - 857 s, SNDR 37.17 dB
     - 1433 s, SNDR 37.71 dB

The two runs of each bench ran side by side on a loaded machine. Extraction
and the LVS match take about 7 s of that. The rest comes from the extracted
netlist itself, which holds every finger as its own device (474 MOS in the
crossings deck against 96) and 1593 capacitors. In the trial, the wire loads
of vibfa_core on the inputs (Cw_vinp, Cw_vinn) and on the taps (Cw_tap1 to
Cw_tap15) were counted twice, since the extraction now covers those wires. They
must be removed before the drawn array goes into the converter's sign-off. The
output loads (Cw_pre_*) stay, because they stand for the wires to the folders.
