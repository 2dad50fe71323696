Design review
=============

The plan was reviewed before any design work, and a second set of cases was
raised later against the plan and the specification. Each finding below holds
for the plan as it was reviewed. The table gives the failing case, its
severity, the fix we carry, and the test or run that covers it. Figures come
from the schematic (first-cut transistors with estimated wire loads), and each
names the run that made it.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - An open averaging chain pulls the end crossings inward by an LSB or more.
     - serious
     - The chain is closed end to end with crossed polarity (outp0 to outn16,
       outn0 to outp16). Our preamps stay nearly linear over the range, so the
       closure is weak, 16 kOhm against 3.4 kOhm of averaging. It is rsil,
       whose temperature coefficient follows the preamps' slope, and taps 1
       and 15 sit 6% of a segment toward the ends for the part of the end
       error that does not move with the corner.
     - Nominal crossings at three corners (``signoff sim ... crossings
       --samples 0``, schematic). Worst error: 0.098 LSB typical, 0.099 LSB
       slow_cold, 0.179 LSB fast_hot. The 0.05 LSB budget is not met (own
       row ``crossing_systematic``, pending).
   * - R2
     - Equal ring resistors with sine-shaped folds put every first and third
       node of a span 0.07 LSB off.
     - serious
     - The four resistors of a span are split 0.268, 0.232, 0.232, 0.268 of
       the span. In the nominal typical crossing sweep the crossings from
       x = 12 to 51 then sit within 0.04 LSB. A front-end sweep with equal
       resistors and the earlier bias gave 0.115 LSB there.
     - Same crossing runs as R1. The crossings from x = 12 to 52 lie within
       0.010, 0.049 and 0.012 LSB at typical, slow_cold and fast_hot.
   * - R3
     - F2 with five tails has a different gain and common mode.
     - serious
     - Every folder has seven equal tails and the same loads. F2 carries two
       fixed pairs, one to each output.
     - Same crossing runs as R1.
   * - R4
     - A constant current leg sits at another VDS than a switched pair's tail.
     - serious
     - Every leg is a fixed pair of the signal pair's devices, gates at AVDD
       and AVSS.
     - Same crossing runs as R1. The fixed pair's tail carries 0.3% more than
       a switched pair's in the typical operating point at x = 30.
   * - R5
     - Folder tail mismatch was missing from the sigma budget.
     - serious
     - Budget split by source (table below). The folder tails are 63 um^2 at
       L = 4 um, whose larger overdrive halves their current mismatch.
     - ``zero_crossings`` at slow_cold with 40 samples: 1.0 (``signoff run``,
       schematic). The wake bench's bias-line errors.
   * - R6
     - An NMOS switch at VREFN has no gate drive at slow_cold, and a low-ohm
       string breaks the gain budget.
     - serious
     - One PMOS switch at VREFP, VREFN wired straight, a 944 Ohm string.
     - ``convert_corners``; ramp rows at slow_cold.
   * - R7
     - Steps placed at the pins read one code toward the ends.
     - serious
     - Convert steps and the crossing ideal are placed on V_str, measured in
       the same deck by a behavioural source in the testbench.
     - ``convert_typical`` and ``convert_corners``.
   * - R8
     - Series switches at the tail bias level have no gate drive at slow_cold.
     - serious
     - A gate pull-down per block on its bias line, and the bias generator
       cuts its reference in power-down.
     - ``wake_up`` at every corner, with each bias line's error 100 ns after
       release: at most 0.0003% at the three corners (``signoff sim ... wake``,
       schematic).
   * - R9
     - Tails that are only gated off leak more than 5 uA at fast_hot.
     - serious
     - Every block's tails share a minimum-length footer. The clock tree and SR
       latches are on DVDD.
     - ``pd_current``: 0.56 uA at fast_hot (``signoff run``, schematic).
   * - R10
     - An unsigned fold or a six-entry ROM turns the ends non-monotonic.
     - serious
     - Signed fold from -1 to 6, ROM from -12 to 72, 8-bit signed add, clamp
       after the add.
     - ``logic_bench``: the model with the RTL encoder on an ideal front end,
       x from -2 to 66 with late and early coarse crossings, 0 failures and
       64 codes; ``tests/test_encoder.py``; ramp rows.
   * - R11
     - The power split could not buy the bandwidths, and the coarse path ran
       ahead of the fine path.
     - serious
     - Power re-split, a delay-matched coarse stage.
     - ``active_power`` and ``sndr_fs8``. The bandwidth design bench
       (``signoff sim ... bandwidth``, schematic, CLK low) gives bandwidths of 237 to 311 MHz at the preamp outputs and 229 to 296 MHz at
       the fine signals, and the skew design bench puts the coarse channels 66
       to 77 ps ahead of the fine signals for the fs/8 sine (budget 250 ps,
       typical, slow_cold and fast_hot).
       The larger input and folder pairs that matching needed cost the fine
       signals their 350 MHz budget (pending list, ``bandwidth``).
   * - R12
     - No reset, and a PD release on a clock edge races the registers.
     - minor
     - Two-flop synchroniser from PD, CODE and VALID at 0 in power-down, PD
       released in the wake bench half-way between the falling edges that
       clock the synchroniser.
     - ``logic_reset`` (no unknown output bit from power-up with PD high,
       through three releases); ``logic_bench`` (CODE and VALID 0 in
       power-down, VALID on the 14th falling edge); ``wake_up``.
   * - R13
     - The folded frequency was given as 5.3 times the input.
     - minor
     - Corrected to about 7.9 times.
     - ``model_hf`` (stretch row ``model_sndr_hf``), the model's sine at
       57/128 fs at every corner, with the fine signals' pole applied after
       the fold.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The encoder registering on the rising edge races the comparators'
       earliest output at fast_hot, and the plan gives no minimum input delay
       for the flow.
     - serious
     - The comparator word is registered on the falling edge, while the SR
       latches hold a settled decision, and the code one falling edge later
       (latency two clocks). The flow's input constraints must carry both the
       earliest and the latest arrival after CLK at the macro pin, from
       comparator runs at each corner.
     - ``tests/test_encoder.py`` checks that outputs change only after falling
       edges. The stock flow (bench ``logic_flow``) times the routed logic
       top with 0.40 to 1.55 ns after CLK's rising edge at the input pins, from
       the clock buffer and comparator delay benches at each corner.
   * - C2
     - A cut reference drives an ideal IBIAS source's pin to about 100 V, and
       the stored charge makes wake-up look fast.
     - serious
     - Every bench feeds IBIAS from a PMOS mirror on its own supply at AVDD's
       voltage, so a cut pin stops near that supply. The pd bench prints the
       pin's voltage and current.
     - ``pd`` bench: 1.317 V and 1.35 uA at fast_hot, the current being the
       bench's own 1 MOhm. ``wake_up``.
   * - C3
     - VALID and the wake-up figure can accept a code that has not settled.
     - serious
     - VALID rises 12 clocks after the synchroniser releases the reset
       (67.6 ns after PD falls in the wake bench), 2.7 times the code
       settling (25 ns at every corner). ``wake.settle_ns`` is the time from release to
       the arrival of the code from which on VALID is high and every later code
       stays within 1 LSB of the settled code. The bench also prints the code
       settling without VALID and each bias line's error when VALID rises.
     - ``wake_up``; ``tests/test_measure.py`` has a record whose codes hit the
       settled value by chance before settling.

Findings on the first converter
-------------------------------

The first converter was read block by block and run again on a clean clone.
These findings hold for it, and the fixes are in the present design.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R14
     - The end folds are pulled inward by 0.29, 0.39 and 0.69 LSB at
       typical, slow_cold and fast_hot. One closure resistor stands in for
       the missing neighbours at one corner only.
     - serious
     - Most of it is not the averaging's. The folds have no neighbours beyond
       the range, and a sweep with the averaging removed still showed 0.12 to
       0.58 LSB. The closure is now rsil and tracks the preamps' slope, and
       taps 1 and 15 take out the part that does not move with the corner.
       Three attempts are recorded in the design failures. Missing fold pairs
       made by extrapolation reach 0.06 LSB with behavioural sources, but no
       circuit for them held its current.
     - Own row ``crossing_systematic`` (0.05 LSB, every corner, nominal):
       0.088, 0.085 and 0.177 LSB with the bleed sources of R20
       (``signoff sim ... crossings --samples 0``, extracted array),
       pending. Crossed corners below.
   * - R15
     - The random sigma of a crossing at slow_cold is 0.11 to 0.33 LSB, and
       ``zero_crossings`` is 0 of 40.
     - serious
     - Resized at the causes found in class by class mismatch runs (table
       below), and the preamp reference's power-down switch widened so the
       tails get their full current at slow_cold.
     - ``zero_crossings``: 1.0 over 40 samples at slow_cold with the drawn
       array, worst errors 0.13 to 0.26 LSB (clean-clone CI run of a3d1c27,
       extracted array). Per-crossing sigma over those samples
       (``python3 -m vibfa.measure crossing-sigma``, as in ``make
       crossing-sigma``): median 0.062 LSB, largest 0.082 LSB at x = 16.
       The schematic array had given 1.0, 0.14 to 0.28 LSB and a median of
       0.063 LSB.
   * - R16
     - The fine signals cross at 4.0 to 6.9 mV per LSB, and the StrongARM's
       6.8 mV of offset sigma is 1.0 to 1.7 LSB at every code transition.
     - serious
     - Larger folder pairs deeper in weak inversion and full bias at
       slow_cold raise the slope to 8.6, 9.7 and 6.1 mV per LSB (typical,
       slow_cold, fast_hot, nominal sweeps). Two resistive-load gain stages
       ahead of the StrongARM bring its offset to 2.57 mV sigma (20 samples,
       typical, comparator offset bench). That is 0.26 to 0.42 LSB, still
       above the 0.1 LSB budget.
     - ``comparator-offset`` in the pending list. ``make ramp-mismatch``
       with the drawn array: all 64 codes in 7 of 10 draws (table below).
       ``model_mc`` (1000 draws, sigmas from seeded block runs at typical):
       DNL within 0.5 LSB in 0.3% of them, the stretch row model_dnl_yield
       missed.
   * - R17
     - A clean-clone .ci/run took 28 minutes on 8 cores, the ramp at fast_hot
       about 28 minutes and the sine at typical 12. The encoder's bridges
       doubled the time points.
     - serious
     - Any XSPICE device makes ngspice drop trtol to 1 for the whole circuit.
       The code benches set it back to 7 (``set xtrtol=7``), the transient
       benches use KLU, the code edges are 200 ps, and the power bench's
       analog deck runs without the encoder in d_cosim, which it never read. The crossing sweeps run the
       front end alone, because the comparators draw no DC current. The
       encoder's output delay is 0.5 ns, the largest time step, so d_cosim
       never cuts a step back behind Icarus and the ramp runs at trtol 7 as
       well. Every figure stayed the same in the runs before and after.
     - A clean-clone .ci/run with the drawn array, the ff_lowv_hot corner,
       the model's benches and the logic flow took 26 min 36 s and
       136.4 core-minutes (commit 4c8673a). The wake bench runs the same way
       as the ramp and took 169 to 189 s a corner, against 257 to 286 s
       before. The ramp took 774 to 806 s a corner, still over the
       10 minutes planned for a bench (pending).
   * - R18
     - Block benches were copied once per corner and printed no figures.
     - minor
     - One deck per block bench in ``benches/blocks/``, run at any corner by
       ``signoff sim`` and printing ``name = number``. No row uses them, so
       ``signoff run`` leaves them out.
     - ``signoff sim signoff/vibfa.toml comparator_delay --corner slow_cold``
       and the other block benches. The model's command benches run the
       crossing sweep, the bandwidth bench, a regeneration bench of one
       comparator and a wake-up bench of the front end at their own corner
       (doc/model.rst).
   * - R19
     - VALID rose a fixed 24 clocks (127.5 ns) after release while the codes
       settled in 17.5 to 22.5 ns.
     - minor
     - VALID rises 12 clocks after the reset release, 67.6 ns after PD falls,
       2.7 times the code settling. Ten clocks left the fold bias line 1.2%
       short at fast_hot when VALID rose.
     - ``wake_up``: 70.0 ns at every corner. The codes settle in 25.0 ns, and
       the fold bias line is 0.21%, 0.14% and 0.49% from its final value when
       VALID rises (typical, slow_cold, fast_hot; ``signoff sim ... wake``,
       schematic).
   * - R20
     - At ff, 1.08 V and 85 C the input pairs with both gates near VREFP
       keep 0.04 to 0.09 V of VDS and shunt the preamp outputs. The end-fold
       crossings move up to 0.58 LSB inward, and convert reads 12 samples
       one code off.
     - serious
     - A PMOS bleed source on each preamp output supplies a fifth of the
       load current, so the outputs sit 43 mV higher at the same gain. The
       closure went from 13.5 to 12.6 kOhm, because a saturated preamp now
       swings 10% less.
     - Crossed corners below: convert 0 errors and crossings 0.288 LSB at
       ff, 1.08 V, 85 C (extracted array). ``zero_crossings`` at slow_cold:
       1.0 over 40 samples, worst errors 0.13 to 0.26 LSB, per-crossing
       sigma median 0.062 LSB and largest 0.082 LSB at x = 16 (clean-clone
       CI run of a3d1c27, extracted array).

Mismatch budget at slow_cold
----------------------------

Each class of devices had the kit's mismatch models switched on alone, over
12 fixed seeds, in a DC sweep of the front end (ladder, preamps, folders and
ring) at slow_cold. The table gives the sigma of the crossing error, draw
less nominal, at x = 12, where the run with every class on has its largest
sigma, and the median over the 65 crossings. Twelve seeds leave about 20% of
uncertainty on each figure.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20

   * - Source
     - At x = 12 (LSB)
     - Median (LSB)
   * - Preamp input pairs (80 um^2)
     - 0.049
     - 0.046
   * - Folder pairs (20 um^2)
     - 0.033
     - 0.032
   * - Folder loads (106 um^2 rppd)
     - 0.018
     - 0.019
   * - Folder tails (63 um^2, L = 4 um)
     - 0.016
     - 0.017
   * - Preamp loads
     - 0.013
     - 0.014
   * - String
     - 0.010
     - 0.009
   * - Preamp tails
     - 0.004
     - 0.005
   * - Ring
     - 0.004
     - 0.006
   * - Averaging and closure resistors
     - 0.001
     - 0.001
   * - Root-sum-square of the classes
     - 0.066
     -
   * - Every class on together (12 seeds)
     - 0.093
     - 0.060

The class runs were made before the preamp impedance went down by 15%, which
left the crossings and gains as they were. The 40 samples of zero_crossings
at slow_cold in the clean-clone CI run of a3d1c27, with the drawn array
extracted, give a per-crossing sigma of 0.062 LSB median and 0.082 LSB at
the worst crossing (x = 16), by ``python3 -m vibfa.measure crossing-sigma``
on that run's sample folders (the step of ``make crossing-sigma``).

Converter ramp over mismatch draws
----------------------------------

``make ramp-mismatch`` runs the converter ramp at typical over 10 mismatch
draws of seed 3, with the kit's mismatch models on every device, the
comparators included, and the drawn array extracted, with CAL held high (no
trim). The run of 2026-12-21 on commit 1b6391f (ramp deck with the 10 ns
lead-in, the latches' start state of R31) took 44 minutes of wall time with
four draws at a time, and every draw ran to its end.

.. list-table::
   :header-rows: 1

   * - Draw
     - Codes present
     - Backward steps
     - Largest DNL (LSB)
   * - nominal
     - 64
     - 0
     - 0.23
   * - 1
     - 63
     - 0
     - 1.00
   * - 2
     - 62
     - 0
     - 1.31
   * - 3
     - 64
     - 0
     - 0.77
   * - 4
     - 64
     - 0
     - 1.02
   * - 5
     - 64
     - 0
     - 0.81
   * - 6
     - 64
     - 0
     - 0.54
   * - 7
     - 56
     - 0
     - 1.01
   * - 8
     - 64
     - 0
     - 0.53
   * - 9
     - 64
     - 0
     - 0.54
   * - 10
     - 64
     - 0
     - 0.78

Seven of the ten draws have all 64 codes, and none steps backward. Draw 7
misses 8 codes. A DNL of 1 LSB or more is a code twice its width next to a
missing one. The comparators' offset of 0.26 to 0.42 LSB sigma at the
crossings (R16) still costs codes. The run of this target on the design
before the preamp output sources of R20 gave 64 codes in 3 of 10 draws, and
the one before that, on the schematic array, in 5 of the 7 draws that
finished.

Crossed corners
---------------

Each block's shortest bench ran once at the crossings of process, supply,
temperature and passives that the locked corners leave out (``make
crossed-corners``, benches/blocks/crossed.toml, schematic). The locked
slow_cold corner is the slow and cold one. In the table, ss and ff run at
1.08 and 1.32 V unless said otherwise, and bcs and wcs are the low and high
resistance and capacitance of the passives.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Bench
     - ff, 1.08 V, 85 C, bcs
     - ss, -20 C, bcs
     - ss, 85 C, bcs
     - ff, -20 C, wcs
     - ff, 85 C, wcs
   * - crossings, worst error (LSB), all 65 found
     - 0.288
     - 0.068
     - 0.204
     - 0.112
     - 0.119
   * - comparator_delay, 1 mV in (ns)
     - 0.86
     - 1.20
     - 1.28
     - 0.54
     - 0.67
   * - clock_buffer, pin to clkc (ns)
     - 0.20
     - 0.30
     - 0.30
     - 0.14
     - 0.15
   * - pd, AVDD current (uA)
     - 0.60
     - 0.0004
     - 0.019
     - 0.018
     - 0.64
   * - convert, code errors in 23 steps
     - 0
     - 0
     - 0
     - 0
     - 0

The comparator decides within the 1.5 ns budget and the power-down current
stays far under its row at every crossed corner, and every crossing is present.
Fast transistors at the low supply and 85 C were the one case that failed.
There the input pairs with both gates near VREFP ran out of drain voltage, the
end folds carried 0.58 LSB, and convert read 12 settled samples one code off
at x = 5.5, 59.5, 60.5 and 61.5. The bleed sources of R20 mend it (design
failures, "Input pairs in triode at fast transistors and the low supply").
That corner is now an own corner of signoff/vibfa.toml with its own row
``convert_ff_lowv_hot``, so CI also runs every row that names no corners
there (convert, ramp, wake and the nominal crossings).

The crossings row was rerun at every crossed corner after that fix
(``signoff sim benches/blocks/crossed.toml crossings --samples 0``, extracted
array). Before it the row read 0.578, 0.082, 0.203, 0.106 and 0.114 LSB. The
convert row is also from after the fix, at every crossed corner. The
comparator and clock buffer runs come
from the design before the preamp loads went down by 15%, and the pd runs
from before the bleed sources. Neither change touched the comparators or the
clock buffer.

Findings on the model-and-logic landing
---------------------------------------

The macro with its model, logic and datasheet was read again block by block
and run on a clean clone. Where a figure of the failing case came from an
analytic or Python estimate rather than one of our benches, the case says so.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R21
     - The drawn array's foot net was one 0.4 um Metal2 strap of about
       470 um with a footer half at each end. Its 5.3 mA dropped 42 to 47 mV
       to preamp 8 by a resistor-ladder estimate, so the centre tails ran 21
       to 25% low, and no run saw it, because the extraction holds
       capacitance only. With the strap's resistance added, the nominal
       crossings reached 0.395 LSB at ff_lowv_hot.
     - serious
     - Each preamp has its own footer beside its tails, so no tail current
       runs along the array. AVSS and AVDD run on stacked Metal1 or Metal2 to
       Metal5 under TopMetal1 buses, fed at both ends. ``make ir-drop``
       reads the nets from the GDS and solves each bus along its length.
     - ``make ir-drop`` (run by ``make test``, 2 mV budget): at most 0.85 mV along AVSS, 1.26 mV along
       AVDD and 1.20 mV from a footer to its tails (fast_hot, the kit's
       highest metal resistance), every current density under a tenth of the
       kit's limit (SG13G2 Process Specification, maximum current densities).
       Nominal crossings on the new extraction: 0.091, 0.094, 0.179 and 0.288 LSB at
       typical, slow_cold, fast_hot and ff_lowv_hot, all 65 found (own rows
       ``crossing_systematic``, pending, and ``crossings_nominal``, met, in
       the clean-clone CI run of a3d1c27, extracted array).
       ``zero_crossings``: 1.0 over 40 samples at slow_cold, worst errors 0.13
       to 0.26 LSB, per-crossing sigma median 0.062 LSB and largest 0.082 LSB
       (same run).
   * - R22
     - Comparator mismatch is in no gating row, and a Python Monte Carlo of
       2.57 mV offset sigma gives all 64 codes in 28 to 80% of dies.
     - serious
     - Offset self-calibration, below. Not built yet.
     - ``comparator-offset`` and ``calibration`` in the pending list.
   * - R23
     - ``model_agreement`` passes a model with no front end at all
       (+0.41 dB), and at 59/128 fs the model is 4.8 dB above the transistors.
     - serious
     - Own rows compare the model's and the transistors' codes of the fs/8
       sine sample by sample: model_codes_mismatch (at most 0.02 of the 128
       samples more than 1 LSB apart) and model_codes_rms (at most 0.5 LSB).
       Near 0.45 fs no row compares codes, because model_hf runs no
       transistor sine.
     - Real-number model, Codes compared sample by sample: the model gives 0
       and 0.36 LSB, an ideal quantiser with no front end 0.875 and 5.26 LSB
       (model_fs8 records of the clean-clone CI run of d5093ad, typical), and
       at 59/128 fs the model 0.27 and 1.60 LSB (``make sndr-frequency`` on
       ed750db). ``tests/test_measure.py`` and ``tests/test_model.py``. The
       0.45 fs part is ``model-codes`` in the pending list.
   * - R24
     - The datasheet's curves named a CI run made after they were committed.
     - serious
     - The curves are drawn by ``make datasheet-plots`` from the records of
       the CI run that the datasheet names, and committed after it.
     - Datasheet, Curves.
   * - R25
     - The convert post accepted a record cut to 16 of 23 steps, the sine
       post a record 3% short, and a code bit held at 0.61 V read as a 1.
     - serious
     - Convert requires a settled sample at each of its 23 steps. The sine
       bench runs 144 clocks and the post takes the last 128 codes, all
       with VALID high, and the model's record starts at the same edge. A
       code bit or VALID between 10% and 90% of DVDD at its read edge fails.
     - ``tests/test_measure.py`` (cases convert_cut, sine_short,
       convert_midlevel). ``sndr_fs8`` and ``model_agreement``: 36.98 dB, and +0.97 dB with the model at 37.95 dB,
       both over the last 128 of 144 codes (clean-clone CI run of a3d1c27).
   * - R26
     - The comparator's gain-stage tails (3u/4u, one finger) ran 28% low at
       slow_cold, the comparator benches used a common mode 64 mV above the
       core's, the coarse comparators were never benched at their own, and
       the offset was never measured at fast_hot.
     - minor
     - Every tail on the fold line is built from the fold reference's
       0.75u/4u unit finger (60 in the reference, 21 in a folder tail, 10 in
       a coarse-delay tail, 4 in a comparator tail). The comparator benches
       take the fine and coarse common modes of the core's operating point at
       each corner, and the offset bench carries 20 fine and 20 coarse
       comparators in one run.
     - Comparator stage-1 tail against its share of the fold reference:
       0.985, 0.959, 1.002 and 0.985 at typical, slow_cold, fast_hot and
       ff_lowv_hot, against 0.91, 0.86, 0.94 and 0.93 before (noise bench
       operating point, schematic). Offset sigma, fine and coarse, at every
       corner over 40 draws each (README, Comparator). The reference itself
       runs 9 to 17% low (``fold-reference`` in the pending list).
   * - R27
     - All 17 comparator clock inputs sit on one node. A 500 um spine of thin
       metal gives 16 to 39 ps end to end by an RC estimate.
     - minor
     - A centre-driven spine or an H-tree, simulated from its extraction once
       the comparator row is drawn. Not built yet.
     - ``clock-spine`` in the pending list.
   * - R28
     - The datasheet has no power-up rule, output timing and load, clock
       limits, pin capacitances, timing diagram or over-range behaviour.
     - minor
     - The datasheet gives the clock-to-output of CODE and VALID at 10 fF
       (``logic_flow`` prints it from OpenSTA on the routed logic), the
       synchronised PD and CAL, the pins' loads (``pin_capacitance`` design
       bench) and the over-range codes (``make overrange``). The power-up
       timing diagram and the clock's duty-cycle and jitter limits are not
       done yet.
     - ``logic_flow`` in CI; ``pin_capacitance`` and ``make overrange`` at
       the four corners on 2026-12-21 (schematic, array extracted); the rest
       is ``datasheet-interface`` in the pending list.
   * - R29
     - The array's bandwidth post, the skew and crossing-delay posts and the
       model's mismatch draws had no tests, model_mc counted a missing code
       as DNL 1.0 and took its comparator sigma from 5 draws, the quoted
       per-crossing sigma had no committed script, and the reduced array
       netlist was checked on a five-device case only.
     - minor
     - Each post's arithmetic is a function of vibfa.measure with
       known-answer tests, worst picks in both orders and bad input.
       model_mc keeps each draw's real worst DNL, prints the share of draws
       with a missing code and takes its comparator sigma from 20
       draws (comparator_sigma_mv). ``make crossing-sigma`` gives the
       per-crossing sigma. A test checks every device's width and each net's
       capacitance of the reduced netlist against Magic's, on the real
       extraction.
     - pytest (``make test``), ``model_mc``: comparator_sigma_mv 3.16 from 20 fine
       comparators, a missing code in 11.5% of 1000 draws, median worst DNL
       1.03 LSB, dnl_yield 0.003 (clean-clone CI run of 4d355a0, model). The
       run of a3d1c27 gave 2.47 mV and 0.024, with other draws.
   * - R30
     - The noise estimate left out the comparators, whose first stage gives
       about 160 uV rms by an analytic estimate.
     - minor
     - The noise bench reads the StrongARM's input on fine signal 8, so the
       .noise estimate holds the front end and both gain stages, and prints
       each share.
     - ``signoff sim ... noise`` (an estimate from .noise, schematic): 283,
       190, 514 and 635 uV rms at typical, slow_cold, fast_hot and
       ff_lowv_hot, of which the front end gives 94, 74, 137 and 154 uV.
   * - R31
     - One of six mismatch draws of the converter ramp stopped at 1.2 ns with
       "Timestep too small". The rows run nominal and never meet it.
     - serious
     - The operating point left every set-reset latch of the comparators
       balanced at mid-supply, and with mismatch one tipped over before the
       first clock edge (design failures, "Comparator latches balanced at
       the operating point"). Each latch now starts with outp low.
     - A 4 ns cut of the ramp deck at typical: sample 4 of seed 15 stopped
       at 1.006 ns before and runs through now, as do all six samples of
       seeds 18 to 23. Whole mismatch ramps are left to the calibrated
       converter target (``converter-draws`` in the pending list).
   * - R32
     - The power bench left out the logic top, which drew 4.43 mW, so the
       macro took 18.70 mW.
     - serious
     - The idle calibration's clock is gated.
     - ``power``, logic routed on transistors: 15.14 mW (CI run of 5bc7f58).

Calibration plan
----------------

The offset self-calibration of the comparators was reviewed before any
design work on it. The ids C1 to C7 below are those of that review. The
calibration logic is built and routed, and the converter decks run it with
CAL held high. The comparator's mux and trim DAC are not in the converter yet
(C8), so the rows that need them are covered by the pending item
``calibration``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - C1
     - A successive-approximation search truncates, so at a 0.1 LSB step the
       residual is 0.058 LSB sigma, and one step lost to a wrong majority
       takes the worst of 17 comparators to 0.2 LSB.
     - serious
     - A step of at most 0.05 LSB at the smallest fine slope (0.3 mV at
       fast_hot), and a worst-comparator budget of 0.1 LSB that counts the
       noise step.
     - Not built yet. Comparator-row calibration bench.
   * - C2
     - At a 0.6 mV step, 31 unit cells in each of 17 comparators add about
       36 pF to the fold bias line, which then settles in 130 to 155 ns.
     - serious
     - Each DAC takes one device's gate from the fold bias line and divides
       that current.
     - Not built yet. ``wake_up``, ``active_power``, the wake bench's
       bias-line errors.
   * - C3
     - If PD and CAL high clear the trims, a receiver that leaves CAL high
       recalibrates at every burst or converts untrimmed.
     - serious
     - CAL high clears and resets, a calibration becomes pending when CAL
       falls and runs once PD is low, PD alone holds the codes, and PD during
       a calibration leaves zero correction and keeps it pending.
     - ``logic_bench`` (the sequences, with offsets of both signs and at
       both range ends, every trim within one step of its ideal code) and
       ``logic_reset`` (power-up with PD and CAL high, TRIM and CALMODE
       among the outputs), on the RTL logic top.
   * - C4
     - A calibrated convert row and a four-corner comparator bench do not
       fit the CPU time CI had left.
     - serious
     - CI runs only the comparator-row bench, at the corners it can afford,
       and the converter's calibration is shown in the model and a recorded
       make target.
     - Not built yet. CI time in README.
   * - C5
     - A current trim is worth 30 to 41% more at 85 C than at -20 C, about
       0.18 LSB sigma on codes held across a temperature change.
     - serious
     - The trim's unit current tracks the pair's transconductance, so the
       trim is a fixed voltage at the input.
     - Not built yet. Temperature make target.
   * - C6
     - A sign-and-magnitude search with one keep rule drives an offset of -5
       steps to magnitude 31.
     - minor
     - Successive approximation over the signed range in offset binary.
     - ``logic_bench`` with offsets of both signs and at both range ends,
       and the planted fault ``keep_sense`` (the keep rule on a majority of
       0s), which it catches.
   * - C7
     - ngspice's devices are silent in transient, so neither the majority
       vote nor the noise step is ever exercised.
     - minor
     - The calibration bench adds a seeded random differential input sized
       from .noise (about 0.2 mV rms).
     - Not built yet. Comparator-row calibration bench.
   * - C8
     - The mux and the DAC sit in every comparator, so every converter
       transient in CI carries them. By the bench times of the clean-clone CI
       run of d5093ad those transients make about 120 of its 148
       core-minutes. Eight added MOS in each comparator (136 in all, against
       830 in the core) made a 60 ns cut of the convert deck at typical take
       44.2 s against 37.3 s (``signoff sim``, schematic blocks with the
       array extracted), and ten rppd resistors in each took 43.1 s. A first cut of the mux and a divider-and-steering
       DAC added 44 MOS and two resistors to each comparator's 37 devices,
       and the power bench then took 298 s against 177 s. Even a 7-bit DAC
       of about 15 devices would add some 40 core-minutes, and the
       comparator-row bench, with its 175 search clocks, about 8 for each
       sample of 17 comparators.
     - serious
     - Not decided. The calibrated comparator enters the converter only when
       CI can carry it: a comparator and DAC with fewer devices, and CI time
       found elsewhere. A second cut with six MOS a comparator (a trim pair
       on the first stage's loads from an R-2R ladder of rhigh, whose worth
       tracks the first pair over temperature) cost 21% of a 60 ns convert
       cut and missed five budgets. A comparator with fewer devices of its
       own was tried twice and neither was kept: a NAND latch on the
       StrongARM nodes (4 MOS less, 5% less load time, a stopped wake bench
       and a memory of the last decision) and MIM neutralising capacitors
       (more kickback). The comparators, folders and coarse delay gave up
       their own copies of the bias line's power-down pull-down (21 MOS).
     - ``calibration`` and ``ci-time`` in the pending list; doc/failures.rst
       (Second cut of the calibration mux and trim DAC, NAND latch on the
       StrongARM nodes, MIM capacitors for the input neutralisation).
