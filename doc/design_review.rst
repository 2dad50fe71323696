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
       closure resistor came out at 18 kOhm, about 5.4 times the averaging
       resistor, rather than below it.
     - Nominal crossings at three corners (``make crossings-corners``). Worst
       systematic error: 0.301 LSB typical, 0.395 LSB slow_cold, 0.706 LSB
       fast_hot, all in the end folds. The 0.05 LSB budget is not met.
   * - R2
     - Equal ring resistors with sine-shaped folds put every first and third
       node of a span 0.07 LSB off.
     - serious
     - The four resistors of a span are split 0.268, 0.232, 0.232, 0.268 of
       the span. In the nominal typical crossing sweep the crossings from
       x = 12 to 51 then sit within 0.04 LSB. A front-end sweep with equal
       resistors and the earlier bias gave 0.115 LSB there.
     - Same crossing runs as R1. The budget is met in the middle folds and
       missed in the end folds.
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
     - Budget split by source. First-cut tails are 15.7 um^2, below what the
       split asks for.
     - ``zero_crossings`` at slow_cold with 40 samples (pending, see the
       pending list), and the wake bench's bias-line errors.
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
     - ``tests/test_encoder.py`` sweeps x from -2 to 66 in Icarus; ramp rows.
   * - R11
     - The power split could not buy the bandwidths, and the coarse path ran
       ahead of the fine path.
     - serious
     - Power re-split, a delay-matched coarse stage.
     - ``active_power`` and ``sndr_fs8``. The design benches in
       ``benches/blocks`` (schematic, CLK low, typical, slow_cold and
       fast_hot) put the coarse channels 23 to 32 ps ahead of the fine
       signals for the fs/8 sine (budget 250 ps), and give -3 dB bandwidths
       of at least 726 MHz at the preamp outputs and 677 MHz at the fine
       signals (budgets 200 and 350 MHz).
   * - R12
     - No reset, and a PD release on a clock edge races the registers.
     - minor
     - Two-flop synchroniser from PD, CODE and VALID at 0 in power-down, PD
       released in the wake bench half-way between the falling edges that
       clock the synchroniser.
     - ``tests/test_encoder.py`` (power-down and release); ``wake_up``.
   * - R13
     - The folded frequency was given as 5.3 times the input.
     - minor
     - Corrected to about 7.9 times.
     - ``model_sndr_hf`` (model not built yet).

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
       edges. The flow is not built yet (pending).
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
     - VALID rises 10 clocks after the synchroniser releases the reset (57.6 ns
       after PD falls in the wake bench), 2.3 times the slowest code settling
       (25 ns at slow_cold). ``wake.settle_ns`` is the time from release to
       the arrival of the code from which on VALID is high and every later code
       stays within 1 LSB of the settled code. The bench also prints the code
       settling without VALID and each bias line's error when VALID rises.
     - ``wake_up``; ``tests/test_measure.py`` has a record whose codes hit the
       settled value by chance before settling.
