VIBFA datasheet
===============

VIBFA is a 6-bit, 200 MS/s analog-to-digital converter macro on IHP SG13G2,
built from sg13_lv devices. It is meant for the baseband of a burst-mode UWB
receiver that powers it down between bursts: PD turns off every tail and the
reference ladder, and after PD is released the first valid code comes out in
70 ns. It converts by fractional folding and interpolation, with no
track-and-hold. Seventeen averaged preamplifiers and three folders give twelve
interpolated fine signals (64/12 folds), five coarse comparators give the fold,
and a ROM-and-adder encoder corrects a coarse decision that is up to just under
6 LSB late or early. README.md describes the circuit.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - VINP, VINN
     - in
     - differential input, common mode 0.8 V
   * - VREFP, VREFN
     - in
     - references, 1.0 V and 0.6 V, from a buffered source
   * - IBIAS
     - in
     - 100 uA bias current into the pin
   * - CLK
     - in
     - 200 MHz clock; the rising edge is the sampling instant
   * - PD
     - in
     - power-down, active high
   * - CAL
     - in
     - calibration control; hold high (see Calibration)
   * - CODE[5:0]
     - out
     - output code, 0 in power-down
   * - VALID
     - out
     - high once the converter has woken up
   * - AVDD, DVDD, AVSS
     - supply
     - analog supply, clock and latch supply, ground

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - value
   * - AVDD, DVDD
     - 1.08 to 1.32 V, equal
   * - temperature
     - -20 to 85 C
   * - sample rate
     - 200 MS/s
   * - VREFP, VREFN
     - 1.0 V and 0.6 V, through at most 5 Ohm
   * - input
     - 0.8 V differential full scale about a 0.8 V common mode, through 50 Ohm a side
   * - IBIAS
     - 100 uA from a current source that reaches AVDD
   * - CLK, PD
     - DVDD swing, 50 ps edges

Timing
------

The comparators sample on the rising edge of CLK. The encoder registers their
decisions on the falling edge and the code on the next falling edge, so the
code of the sample taken at rising edge k is stable at rising edge k + 2
(a latency of two clocks), and CODE changes only after a falling edge.

PD resets the encoder at once, and CODE and VALID are 0 while it is high. Its
release passes a two-flop synchroniser on the falling edges. VALID rises 12
clocks after that, about 68 ns after PD falls, when the fold bias line is
within 1% of its final value. The codes themselves settle within 1 LSB 25 to
30 ns after the release.

CODE and VALID come from standard cells of the routed logic. Their delay from
the falling CLK edge at the pin, with 10 fF on each output, is given by
OpenSTA on the routed logic top with its extraction (the logic top's flow in
the CI run of commit 5bc7f58, which ``make flow`` repeats):

.. list-table::
   :header-rows: 1

   * - output
     - earliest (fast Liberty corner)
     - latest (slow Liberty corner)
   * - CODE[5:0]
     - 0.327 ns
     - 0.831 ns
   * - VALID
     - 0.354 ns
     - 0.923 ns

A receiver therefore registers CODE and VALID on the rising CLK edge, which
comes 2.5 ns after the falling one at a 50% duty cycle. PD and CAL are
asynchronous and pass two-flop synchronisers, so they have no setup time; a
release takes effect on the second falling edge after it.

The clock's duty cycle must lie between 45 and 55%. The routed logic closes
its timing at 50% with 0.355 ns of setup slack (the logic top's flow above),
which a falling edge 0.25 ns early or late still meets. The analog part has
more room: the convert bench at slow_cold with the clock high for 40% and for
60% of the period gave no code error (``make duty-cycle``, schematic with the
array extracted, 2026-12-21). Its rising edge is the sampling instant, so its
jitter adds noise that no bench here simulates, because the bench clock is
clean. A jitter of sigma_j limits the SNR to -20 log10(2 pi f_in sigma_j). We
keep that 10 dB above the 37.9 dB of an ideal 6-bit quantiser up to 0.45 fs
(90 MHz), which sets the clock's jitter limit at 7 ps rms.

Calibration
-----------

The logic holds an offset calibration for the seventeen comparators (CAL
high clears every trim code to zero correction, and its fall starts a
search after the next wake-up, 191 clocks from its start to VALID), but the
comparators carry no trim DAC or calibration mux yet. A calibration would
therefore only delay VALID, so CAL must be held high from power-up, and every
figure below was taken with CAL high. README gives the logic's sequences.

The receiver holds PD and CAL high from power-up. CAL high clears every trim
code to zero correction at once, with no clock. When CAL falls a calibration
becomes pending, and it runs after the next PD release once the wake-up count
has run. CALMODE is then high for 175 clocks (875 ns at 200 MS/s), and VALID
rises 16 clocks after CALMODE falls. The trim codes are held through later
power-downs, so a later burst gets VALID 13 clocks after its release, as
without a calibration. The figure shows this sequence on the RTL logic top
(``make timing-diagram``, Icarus).

.. image:: datasheet/powerup.png

Characteristics
---------------

Each figure below names its source: the schematic (hand-written SPICE blocks
with junction areas and estimated wire loads, and the preamp array from its
drawn and extracted layout), the real-number model (doc/model.rst), or the
routed logic. Transient runs contain no device noise, because ngspice's
devices are silent in transient. The corners are typical (tt, 1.2 V, 27 C),
slow_cold (ss, 1.08 V, -20 C, high resistance and capacitance), fast_hot (ff,
1.32 V, 85 C, low resistance and capacitance) and ff_lowv_hot (ff, 1.08 V,
85 C, low resistance and capacitance).

The rows are those of the specification and the project's own rows (own).
Every figure of a row comes from the ``signoff run signoff/vibfa.toml`` inside
the ``.ci/run`` on a clean clone of commit 5bc7f58 on 2026-12-21, which
ended SIGNOFF OPEN with every failure on the pending list, and the preamp
array's bandwidth from the ``signoff run signoff/vibfa_preamp_array.toml``
of the same ``.ci/run``, which ended SIGNOFF PASS.

.. list-table::
   :header-rows: 1
   :widths: 20 14 30 20 16

   * - row
     - limit
     - figure
     - corners
     - source
   * - convert_typical
     - 0 code errors
     - 0 of 23 DC steps
     - typical
     - schematic
   * - convert_corners
     - 0 code errors
     - 0 at each corner
     - all four
     - schematic
   * - convert_ff_lowv_hot (own)
     - 0 code errors
     - 0
     - ff_lowv_hot
     - schematic
   * - sndr_fs8
     - at least 34 dB
     - 36.98 dB (SFDR 44.3 dB, ENOB 5.85)
     - typical
     - schematic
   * - ramp_all_codes
     - 64 codes
     - 64 at each corner
     - all four
     - schematic
   * - ramp_monotonic
     - 0 steps
     - 0 at each corner
     - all four
     - schematic
   * - zero_crossings
     - yield at least 0.9
     - 1.0 (40 of 40, worst errors 0.14 to 0.28 LSB)
     - slow_cold, 40 mismatch samples
     - schematic
   * - crossing_systematic (own)
     - at most 0.05 LSB
     - 0.091, 0.094, 0.179 and 0.288 LSB, missed (pending)
     - all four
     - schematic
   * - crossings_nominal (own)
     - every crossing within 0.3 LSB
     - all 65 at each corner
     - all four
     - schematic
   * - wake_up
     - at most 150 ns
     - 70.0 ns at each corner
     - all four
     - schematic
   * - pd_current
     - at most 5 uA
     - 0.553 uA
     - fast_hot
     - schematic
   * - active_power
     - at most 16 mW
     - 15.14 mW, of which the logic 0.87 mW
     - typical
     - schematic, logic routed and extracted
   * - model_agreement
     - within 1.5 dB
     - +0.97 dB (model 37.95 dB, transistors 36.98 dB)
     - typical
     - model and schematic
   * - model_static_dnl (own)
     - at most 0.5 LSB
     - 0.053 LSB, 64 codes in order
     - typical
     - model
   * - model_sndr_hf (stretch)
     - at least 31 dB
     - 22.5 dB at slow_cold (25.0, 27.1 and 27.7 dB at typical, fast_hot and ff_lowv_hot), missed
     - all four
     - model
   * - model_dnl_yield (stretch)
     - at least 0.99
     - 0.003 (a missing code in 11.5% of the draws, median worst DNL 1.03 LSB), missed
     - typical, 1000 draws
     - model
   * - logic_bench, logic_bench_codes
     - 0 failures, 64 codes
     - 0 failures, 64 codes
     - none
     - model on an ideal front end
   * - logic_reset
     - 0 unknown outputs
     - 0
     - none
     - RTL
   * - logic_setup_slack, logic_hold_slack
     - at least 0 ns
     - 0.355 ns, 0.058 ns
     - slow and fast Liberty, 5% derate
     - routed logic
   * - logic_route_drc
     - 0 violations
     - 0
     - none
     - routed logic
   * - preamp array bandwidth (own)
     - at least 200 MHz
     - 239.2, 216.4 and 279.1 MHz
     - typical, slow_cold, fast_hot
     - extracted layout

The crossed corners (ss and ff with the other extreme of the
passives) were run once outside CI and are in the design review.

Curves
------

The curves are drawn by ``python3 -m vibfa.plot datasheet`` (``make
datasheet-plots``) from the records of the sine, ramp and wake benches in
the ``signoff run`` of the ``.ci/run`` of commit a3d1c27, and from the table
of one ``make sndr-frequency`` run on commit ed750db, whose circuits are those
of a3d1c27.

.. figure:: datasheet/spectrum.png

   Output spectrum of the 17/128 fs sine at -0.5 dBFS, 128 codes, typical
   (schematic, array extracted).

.. figure:: datasheet/dnl_inl.png

   DNL and endpoint INL from the 256-clock ramp at each corner (schematic,
   array extracted). The ramp gives about four samples a code, so each
   figure moves in steps of about 0.26 LSB, and an ideal quantiser gives the
   same sawtooth. The model's static transfer gives the exact widths.

.. figure:: datasheet/sndr_frequency.png

   SNDR against input frequency at typical: the model (line) and the
   transistors (points at 7, 17 and 59 of 128 bins), from one run of ``make
   sndr-frequency``. The comparators' gain stages bring the bandwidth from
   the input to the StrongARM to 159 MHz, so SNDR falls above fs/8. The
   model is optimistic there: 24.4 dB against the transistors' 19.2 dB at
   59/128 fs (doc/model.rst).

.. figure:: datasheet/wake.png

   Wake-up at typical: PD, VALID, the output code and the two bias lines
   after release, with a DC input in the middle of code 40 (schematic, array
   extracted).

.. figure:: vibfa_preamp_array.png

   The drawn preamp array, 435.0 x 126.1 um (doc/preamp_array_layout.rst).

Power
-----

At typical, converting at 200 MS/s with CAL held high, the whole macro takes
15.14 mW (``power`` bench). The analog part converts the fs/8 sine and takes
14.27 mW: 13.84 mW from AVDD, 0.22 mW from its DVDD (the clock buffer and the
comparators' latches), 0.17 mW from the references and 0.05 mW from IBIAS
(schematic, array extracted). The logic takes 0.87 mW from DVDD.

The logic's share is taken on transistors in a deck of its own at the same
corner. It holds the routed logic top (``make logic-netlist``): the stock
flow's netlist with each standard cell as the kit's transistor subcircuit and
each net loaded by its extracted capacitance to ground. CAL is high, PD is
released, CLK runs at 200 MHz with 50 ps edges, every output carries 10 fF,
and each comparator bit is drawn anew at every clock with a fixed seed. The
power is DVDD's mean over two clock periods after the encoder has left reset.
The two decks share only DVDD, so their powers add. While CAL is high, and
whenever no calibration is pending or running, the calibration's clock gate
keeps its search and trim registers still, so the logic's power is that of
the encoder, its clock tree and the leakage.

In power-down with CLK held low at fast_hot (``pd`` bench), the analog part's
AVDD draws 0.553 uA and its DVDD 0.35 uA. The logic's leakage is not in
these figures. The bias generator then cuts its reference, so the
IBIAS pin rises to the supply of the current source (1.316 V, 1.85 uA, of
which 1.32 uA flows in the testbench's own 1 MOhm).

Analog interface
----------------

The benches place the input on the string voltage V_str, between the
string's end taps inside its switch, and every crossing is judged against it.
The switch and the 5 Ohm reference source therefore show only as a gain error
at the pins, 100 (V_str / (VREFP - VREFN) - 1) with the source voltages
(``crossings`` bench, and the IBIAS pin from the ``convert`` bench, both in
the CI run above, schematic):

.. list-table::
   :header-rows: 1

   * - corner
     - typical
     - slow_cold
     - fast_hot
     - ff_lowv_hot
   * - gain error at the pins
     - -1.77%
     - -1.71%
     - -1.82%
     - -1.77%
   * - IBIAS pin while converting
     - 0.482 V
     - 0.551 V
     - 0.439 V
     - 0.443 V

1 LSB at the pins is thus about 12.28 mV rather than 12.5 mV at typical,
and full scale 0.786 V. No trim is used.

IBIAS must deliver 100 uA into the pin at the voltages in the table's last
line while converting (``convert`` bench, mean pin voltage over the run), and
its source must reach AVDD in power-down. The gain error is below the 3%
budget at every corner.

The pins load their drivers as below: each pin's admittance at 100 MHz
with the converter on, CLK low and the input at mid-scale, as a capacitance
(``signoff sim signoff/vibfa.toml pin_capacitance`` at each corner on
2026-12-21, schematic blocks with estimated wire loads and the array
extracted). VINP and VINN each see the 17 preamplifiers' input pairs. CLK
and PD hold only the analog part; the logic's own clock, PD and CAL inputs
add the pin loads of the routed logic's standard cells. IBIAS is a diode of
about 1.0 to 1.4 kOhm, so its figure is only the imaginary part at 100 MHz.

.. list-table::
   :header-rows: 1

   * - pin
     - typical
     - slow_cold
     - fast_hot
     - ff_lowv_hot
   * - VINP or VINN, the other held
     - 4.58 pF
     - 4.59 pF
     - 4.58 pF
     - 4.84 pF
   * - VINP to VINN, differential
     - 2.64 pF
     - 2.65 pF
     - 2.61 pF
     - 2.76 pF
   * - VREFP
     - 3.33 pF
     - 4.08 pF
     - 3.25 pF
     - 5.36 pF
   * - VREFN
     - 2.62 pF
     - 2.55 pF
     - 2.70 pF
     - 2.74 pF
   * - CLK (analog part)
     - 2.9 fF
     - 2.8 fF
     - 2.9 fF
     - 2.9 fF
   * - PD (analog part)
     - 635 fF
     - 620 fF
     - 649 fF
     - 649 fF
   * - IBIAS, resistance
     - 1118 Ohm
     - 1037 Ohm
     - 1359 Ohm
     - 1187 Ohm

The input-referred noise is an estimate from a ``.noise`` analysis (``signoff
sim signoff/vibfa.toml noise`` on 2026-12-20, schematic blocks with the array
extracted), because ngspice has no periodic noise analysis and its devices are
silent in transient. It runs with CLK low and takes the output at the
StrongARM's input of the comparator on fine signal 8, at that signal's
crossing, so it holds the front end and both gain stages of the comparator but
not the StrongARM and its latch. The output noise is integrated from 1 kHz to
10 GHz and divided by the gain at 1 kHz.

.. list-table::
   :header-rows: 1

   * - corner
     - front end
     - gain stages
     - total
   * - typical
     - 94 uV
     - 267 uV
     - 283 uV (0.023 LSB)
   * - slow_cold
     - 74 uV
     - 174 uV
     - 190 uV (0.015 LSB)
   * - fast_hot
     - 137 uV
     - 495 uV
     - 514 uV (0.041 LSB)
   * - ff_lowv_hot
     - 154 uV
     - 616 uV
     - 635 uV (0.051 LSB)

The front end's share is its noise at fine signal 8 shaped by the gain stages
on the way to the StrongARM, and the gain stages' share is the rest of the
total. The gain stages' resistors and input pairs thus set most of the noise,
which is still small beside the 0.29 LSB rms of quantisation.

Over-range inputs
-----------------

DC inputs beyond the range give the end codes. Steps at x = -16, -12, -8, -4,
-2 and -0.5 gave code 0 and steps at x = 64.5, 66, 68, 72, 76 and 80 gave
code 63 at all four corners, 4 clocks each (``make overrange``, schematic with
the drawn array extracted, 2026-12-21). At x = -16 and 80 the input pins
carry 1.5 times the full-scale difference, and at slow_cold VINP then sits at
1.1 V, above the 1.08 V supply.

Known limitations
-----------------

Every binding row of the specification is met on the schematic with the
drawn array and the routed logic extracted, but three own budgets are not,
and they matter on a chip:

- The comparators' offset is 2.70 mV sigma at typical and 2.59 to 3.11 mV at
  the other corners (40 fine comparators a corner, ``signoff sim
  signoff/vibfa.toml comparator_offset --samples 2 --seed 1`` on 2026-12-20,
  schematic). At the slope of fine signal 8 that is 0.21 to 0.52 LSB, and the
  worst of the 40 reaches 1.35 LSB at ff_lowv_hot, against a budget of
  0.1 LSB. With mismatch the model keeps DNL within 0.5 LSB in only 0.3% of
  1000 draws in the CI run (model_dnl_yield), with the comparator sigma of
  3.16 mV from 20 fine comparators of one run. The converter ramp at typical over 10 mismatch draws
  (``make ramp-mismatch``, 2026-12-21) gave all 64 codes in 7 of them, and
  one draw missed 8 codes. Missing codes must
  be expected on silicon.
- The systematic error of the fine crossings reaches 0.29 LSB in the end
  folds at ff_lowv_hot, against 0.05 LSB.
- SNDR falls above fs/8 (curve above), because the comparators' gain stages
  and the front end leave 159 MHz of bandwidth to the StrongARM at typical.

signoff/pending lists each with its figures and the attempts made.
