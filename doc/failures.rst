Design failures
===============

Each entry is a failure met while bringing up the converter, with its cause and
the fix that is now in the design.

Folds that cancel
-----------------

The first folder pairs (6u/0.5u, gm/Id about 10) gave folds of only 10 mV
amplitude, and most fine crossings were missing in the typical crossing sweep.
The preamps stay nearly linear over the whole input range, because each of
their pairs sees only half the input difference. A folder pair then switched
over about 30 LSB, so the alternating pairs of a folder cancelled each other.
The folder pairs are now 20u/0.25u in weak inversion and switch within about
six LSB, which gives folds of about 40 mV amplitude and near-sinusoidal shape.

End crossings pulled out by the closure
---------------------------------------

With the crossed closure at 0.8 times the averaging resistor, preamp 0 never
crossed zero and the first and last fine crossings were missing. The closure
ties outp0 to the inverted output of preamp 16, which is correct only for
preamps that saturate within a few LSB of their crossing. Ours do not, so at
x = 0 the closure pulled preamp 0 by several LSB. The closure is now 18 kOhm,
5.4 times the averaging resistor. With the first bias generator the end folds
still carried 0.23 LSB of systematic error at typical and up to 0.52 LSB at
fast_hot (nominal crossing sweeps, schematic). The present figures are in the
next entries, and this stays open against the 0.05 LSB budget.

Interpolation curvature
-----------------------

Equal ring resistors put the first and third node of each span 0.07 to
0.1 LSB toward the folder outputs, as expected for folds that are close to
sine waves 60 degrees apart. The span is now split 0.268, 0.232, 0.232, 0.268,
which brought the crossings from x = 12 to 51 within 0.055 LSB in that sweep
(0.04 LSB with the present bias).

Undriven power-down complement
------------------------------

The first converter run gave code 5 for every input. The blocks take pdb for
their footers, but nothing drove it, and it floated at 0.37 V. The footers
were nearly off, every fine node sat at AVDD, and every comparator saw a zero
input. An inverter in the bias generator now drives pdb from PD.

Sweep columns read by position
------------------------------

A crossing script that read the DC sweep's columns by position put every
crossing one LSB early, because ngspice's wrdata writes the sweep scale ahead
of the saved vectors. The measurement module finds columns by name.

Measure that fails on its second evaluation
-------------------------------------------

A ``.meas param`` with ``abs()`` in the wake deck printed its value and then
``failed`` on a second evaluation, so the bias-line errors came out empty. The
wake bench now writes the bias lines to a file, and the measurement module
computes their errors.

Timestep too small in the power bench
-------------------------------------

The first power deck stopped with "timestep too small" at 1.2 ns. It was the
only deck with a ``par()`` expression in a ``.meas``, which ngspice turns into a
behavioural source on the circuit. The IBIAS power is now the product of the
mean pin voltage and the mean current, which is exact for a DC current, and
the deck runs through.

Tail currents away from their ratio
-----------------------------------

The first bias generator held the reference's drain at 0.12 V with a
self-biased cascode, while the tails sit at 0.43 to 0.68 V. The L = 1 um
devices in moderate inversion have enough DIBL that the preamp tails ran 19%
and the folder tails 26% above their ratio, and the converter drew 14 mW. A
plain diode at 0.46 V then gave 18% too little, because the weak-inversion
tails sit 12 mV above AVSS on their footers and the reference did not. The
reference is now a plain diode with a footer of its own at the footers'
current density (25 uA/um). In the typical operating point at x = 30 the
preamp tails carry 137 uA against 147 uA planned and the folder tails 155 uA
against 157 uA. The fixed pair's tail carries 0.3% more than a switched
pair's.

The lower currents also lowered the preamps' gain, and the end-fold crossing
errors grew from 0.235 to 0.30 LSB at typical and from 0.52 to 0.71 LSB at
fast_hot (nominal crossing sweeps, schematic). A stronger closure does not
help: at 100 kOhm or less the crossing at x = 0 leaves the range. This stays
open against the 0.05 LSB budget.

Ladder switch above its budget
------------------------------

The first power-down switch at VREFP (200 um wide) measured 15.6 Ohm at
slow_cold with VREFP at 1.0 V, in an operating point of the core, against the
10 Ohm budget. A 1.0 V gate drive on a 1.08 V supply with body at AVDD leaves
little overdrive at ss and -20 C. At 400 um it measures 7.8 Ohm there.

Comparator offset
-----------------

The first StrongARM (input pair 2 um^2, cross-coupled devices 0.3 to 0.4 um^2)
showed about 10 mV of offset sigma over 10 mismatch seeds at typical. Its input
pair enters triode within about 50 ps of the clock edge, so the cross-coupled
pairs' offsets reach the input at a gain near one. A double-tail latch brought
the offset to 4.0 mV sigma over 20 seeds, but the specification asks for
StrongARM comparators, so it was not kept. The StrongARM with a 3 um^2 input
pair, 4 um^2 cross-coupled NMOS and 2 um^2 cross-coupled PMOS gave 7.2 mV sigma
over 20 samples (comparator offset bench, typical, signoff sim seed 1), about
1 LSB at the converter input against the 0.1 LSB budget.

Gain ahead of the StrongARM
---------------------------

A resistive-load gain stage with a 16u/0.5u pair loaded the input with 68 fF
(comparator input bench, typical, in evaluation). The drain overlap of the
pair carries the stage's gain as Miller charge. Cross-coupled dummy devices
from each input to the opposite output cancel that charge, which gave 54 fF,
and an 11u/0.5u pair then meets the 40 fF budget.

With 8 kOhm loads and a 60 uA tail that stage had a gain of only 2.8 at
typical and left 2.67 mV of offset sigma over 20 samples. The gain of a
resistive-load stage is gm/Id times the load drop, and the drop is capped by
the StrongARM's input common mode at slow_cold, so more current buys
bandwidth but no gain. A second stage of the same kind brings the gain to
10.7 at typical and 8.2 at slow_cold, but the sigma only fell to 2.57 mV
over 20 samples. The first pair itself is now most of it. Taking the kit's
3.9 mV um per device, two 5.5 um^2 devices give 2.35 mV, close to what is
left. Reaching 1 mV would need about 30 um^2 a device, roughly 190 fF on the
ring at the measured 34 fF for 5.5 um^2, so this stays open against the input
capacitance budget.

Bias reference starved at slow_cold
-----------------------------------

The NMOS switch that cuts the preamp reference in power-down was 10u/0.13u.
Its gate sits at AVDD and its source at the reference diode's 0.48 V, so at
slow_cold it had only 0.55 V of VGS. The IBIAS pin rose to 0.92 V in an
operating point of the core, the testbench's PMOS mirror ran out of
compliance, and every tail ran at about 60% of its current (preamp load drop
0.16 V against 0.25 V at typical). The slow_cold gain, and with it every
mismatch figure there, was set by this. At 100u the switch drops 23 mV and the
pin sits at 0.55 V. The fine slope at slow_cold went from 6.3 to 9.7 mV/LSB.

Mismatch of the first cut
-------------------------

The first sizes gave 0 of 40 in the crossings run at slow_cold. Class by class
mismatch runs at slow_cold (the kit's mismatch models on for one class of
devices at a time, 12 seeds each, a front-end DC sweep) put the median
crossing sigma at 0.11 LSB from the preamp pairs, 0.10 from the folder pairs,
0.09 from the folder tails and 0.05 from the folder loads. The preamp pairs
went from 14 to 80 um^2, the folder pairs from 5 to 20 um^2, the folder tails
from 15.7 um^2 at L = 1u to 63 um^2 at L = 4u, and the folder loads from 26 to
106 um^2. The budget table in the design review has the figures of the
present design.

End folds
---------

The folds have no neighbours beyond the range. A folder crossing at x = 4
(F1) sees the pair that would cross at x = -8 missing, and F2's pair at
x = -4 is missing too. With the folders switching over about 6 LSB, that pulls
the crossings from x = 1 to 10 inward, by an amount that grows with the fold
width, and so with temperature. A front-end sweep with the averaging network
removed still showed 0.12, 0.19 and 0.58 LSB at slow_cold, typical and
fast_hot, so this part is not the averaging's. The averaging end adds to it
where the closure does not match the preamps' slope. These were the attempts.

1. The crossed closure in rppd, tuned at one corner. No value held all three
   corners (at 13 kOhm: 0.22 LSB slow_cold, 0.57 fast_hot; a stronger closure
   loses the crossing at x = 0).
2. A closure that tracks the preamps, with end taps for the rest. The
   closure became rsil, whose +3100 ppm/K follows the 1/T of the preamps'
   slope, and taps 1 and 15 moved 6% of a segment outward. The nominal sweeps
   (front-end DC sweep, schematic, 0.1 LSB steps) give 0.099, 0.099 and
   0.178 LSB at typical, slow_cold and fast_hot. Everything from x = 1 to 63
   lies within 0.10 LSB at slow_cold and typical, and fast_hot is set by its
   crossing at x = 0. This is what the design now carries.
3. The missing fold pairs themselves. With behavioural sources standing in
   for the preamps that would sit at x = -4, -8, -12 and 68, 72, 76
   (linear extrapolation of preamps 0 and 1, and 16 and 15) and extra folder
   pairs driven by them, the worst error fell to 0.056 LSB at typical and
   0.060 at fast_hot, so the mechanism is the one described. A circuit for
   those sources was tried as a continuation of the averaging chain beyond
   each end, three resistors long, with a replica of a preamp pair between
   two adjacent taps setting its current. The chain's far end swings with
   preamp 0's output plus three steps, close to AVDD, so neither a cascoded
   NMOS sink with a PMOS common-mode source nor a common-mode resistor to AVDD
   held the current. The steps fell by 30 to 40% between x = 0 and 8, or the
   far node was attenuated to 0.37 of preamp 0's swing. Clipping the virtual
   outputs at 0.3 V in the behavioural test spoiled the middle folds (0.14 LSB),
   so a chain that saturates early does not help either. A passive
   extrapolation gives only a third of the slope and was worse than the fixed
   pairs. Not kept.

The own row crossing_systematic holds the 0.05 LSB budget and stays pending
with the figures of attempt 2.

Fold bias line slow to wake
---------------------------

With the folder tails at 63 um^2 and the comparators' gain-stage tails on
the same line, the fold bias line carries about 17 pF of gates. Fed by the
150 uA reference it slewed for most of its settling and came within 1% of
its final value 124 ns after PD fell at slow_cold (wake bench), against the
100 ns budget. The fold reference now runs at 450 uA with its PMOS copy and
diode three times as wide, which gives 50 ns there. The tails keep their
currents, because only the reference's width grew with its current.

Comparators regenerating in power-down
--------------------------------------

With the gain stages ahead of the StrongARM, the wake bench stopped with
"timestep too small" at 48 ns (typical) and 23 ns (fast_hot), still in
power-down and with Gear integration on. Both gain-stage outputs sit at AVDD
in power-down, so every StrongARM regenerated from exact balance at each clock
edge. The clock buffer's first stage is now a NAND with pdb, so power-down
holds the comparators in precharge. That also saves the clock power in
power-down.

Fine-signal bandwidth lost to matching
--------------------------------------

The first converter had about 700 MHz at the fine signals. Four times the
folder pair area and six times the input pair area moved the preamp output
pole to about 270 MHz, and the fine signals to 214 to 271 MHz at the three
corners (bandwidth design bench, schematic), against the 350 MHz budget.
Scaling the preamp loads, the averaging and the closure down by 15% with the
tails up as much brought them to 229 to 296 MHz and the drawn array's outputs
to 214 MHz at slow_cold. The budget stays missed. The fs/8 sine still meets
its row, because a common pole delays every fine signal and the coarse path
alike.

Timestep too small in power-down
--------------------------------

The wake bench at slow_cold stopped with "timestep too small" about 1 ns after
a clock edge while the converter was still powered down. In power-down every
fine node sits at AVDD, so each comparator sees exactly equal inputs and
regenerates from its balance point at every edge. Raising gmin to 1e-11 S only
moved the stop from 48 ns to 98 ns. With Gear integration the deck ran past
both points, so the wake deck now sets Gear integration for itself. A chip's
mismatch and noise break the tie, and the encoder holds CODE and VALID at 0
during power-down whatever the comparators decide.

Time points doubled by the encoder
----------------------------------

A clean-clone CI run took 28 minutes on eight cores, and the ramp alone came
close to that at fast_hot. ngspice lowers trtol from 7 to 1 for the whole
circuit as soon as a deck holds an XSPICE device, and the encoder's d_cosim
instance and its bridges are such devices. The truncation-error control was
then seven times tighter than in our purely analog decks. In the first 150 ns
of the sine bench at typical the time points fell from 5038 to 2372 with
trtol at 7 (2223 with the encoder left out), and ngspice's time from 170 s to
93 s. The points crowd into the first nanosecond after the rising clock edge,
where the seventeen StrongARMs regenerate, and the first 300 ps after the
falling edge, where they precharge and the codes change. Between those the
steps grow to a few hundred picoseconds.

The convert, sine and ramp decks now set xtrtol=7. The other changes gain
less. The code outputs have 200 ps edges instead of 10 ps (about 4% fewer
points, because each code change no longer forces 1 ps steps), and KLU took
15% (typical) to 33% (fast_hot) off the time per point. Bridge delays of
100 ps instead of 10 ps saved 3% of the points, and were not taken. The power
bench no longer carries the encoder, whose codes it never read, and saves only
the currents it measures.

Each bench was run once before and once after at one corner with
``signoff sim``, one at a time beside other work on the machine, so the times
carry some noise. All figures are from the schematic, and every code that the
convert, sine and ramp benches read is the same before and after.

=======  =======  =============  ============  ==========================================
bench    corner   before (user)  after (user)  figures
=======  =======  =============  ============  ==========================================
convert  typical  402 s          201 s         0 code errors
sine     typical  705 s          319 s         SNDR 37.173 dB, SFDR 46.637 dB
ramp     typical  1214 s         621 s         64 codes, 0 order breaks, DNL 0.270 LSB
wake     typical  590 s          316 s         code settling 17.5 ns, see below
power    typical  254 s          103 s         11.534 mW before, 11.528 mW after
=======  =======  =============  ============  ==========================================

The wake time after is that of the present deck (300 ns, PD released at
102.5 ns, VALID after 10 clocks). With KLU and the slower code edges alone, on
the old 500 ns deck, it gave the same code settling (17.51 ns) and the same
bias-line errors 100 ns after the release as before.

The ramp at fast_hot, the longest run before, now takes 626 s with the same
figures as at typical (64 codes, 0 order breaks, DNL 0.270 LSB). Its whole
run was not repeated with the old settings. In its first 150 ns the time
points fell from 4285 to 2192 and ngspice's time from 165 s to 66 s, with the
same codes.

Timestep too small at trtol 7 in the wake bench
-----------------------------------------------

With xtrtol=7 the wake deck stopped with "timestep too small" just after the
release (108 ns at slow_cold, 103 ns at fast_hot). Without KLU it stopped at
28 ns at fast_hot, while the comparators still sat balanced in power-down (see
the earlier entry on power-down). The wake deck keeps ngspice's trtol of 1 for
XSPICE decks, and Gear integration. It gains from KLU and from the
shorter record instead: it now ends at 300 ns, because the settled code needs
the last 20 samples and the bias lines' final value is reached within about
100 ns of the release.

PD release on the synchroniser's edge
-------------------------------------

The wake bench released PD at 100 ns, 25 ps before the falling CLK edge on
which the synchroniser registers it. Which of the two the simulator saw first
set VALID one clock early or late, and it was the early case at every corner,
so the wake figure came from the most favourable phase. PD is now released at
102.5 ns, half-way between two falling edges.

Bias-line errors read at one instant
------------------------------------

The wake bench reads each bias line's error at one instant against the last
sample of the record. Both lines carry clock ripple, 0.05% (bias_pre) and
0.42% (bias_fold) peak to peak at typical in the last 50 ns of the wake run,
so the printed errors depend on the clock phase of the two instants. The
0.0003% read 100 ns after the release with the old deck came from two
instants at the same phase. With the release at 102.5 ns the same figure reads
up to 0.014% (slow_cold), and the errors when VALID rises are 0.002 to 0.04%.
All of these lie inside the ripple, so the bias lines have settled by then.

Time reversal in the Icarus shim
--------------------------------

With ``xtrtol=7`` the ramp at typical stopped at 650 ns with "time reversal
in Icarus Shim VPI" (signoff run of the schematic), and so did 3 of the 10
mismatch draws of ``make ramp-mismatch``. Each stop came about 39 ps after a
falling clock edge, where the encoder's outputs change. The ramp then went
back to the trtol of 1 that ngspice sets with XSPICE devices, and took 1125
to 1500 s a corner in CI runs, the longest bench by far.

We read the d_cosim code model and the Icarus shim in the ngspice sources to
find the cause. d_cosim runs Icarus forward only after an analog step has
passed its truncation-error check. When the encoder's outputs change inside
that step, more than the model's delay before the step's end, d_cosim can no
longer deliver them on time. It sets a breakpoint a third of the delay after
the change and has ngspice redo the step up to it. If ngspice rejects the
shorter step as well, it tries a still shorter one, which can end before the
time Icarus has already reached, and Icarus cannot go back. The shim prints
the message and waits for the analog time to catch up, so ngspice carries on,
but signoff takes any log line that begins with "Error" as a failed run.

The schematic ramp at typical repeated it. The encoder's outputs changed at
650.0355 ns, 35.5 ps after the falling clock edge began, d_cosim asked for a
breakpoint 3.3 ps later, and the next step that ngspice accepted ended at
650.0325 ns ("XSPICE time is behind vtime" in the log, then the shim's
message). ngspice was still running 9.6 minutes into the run when we stopped
it.

The encoder's output delay is now the parameter ``encoder_delay``, which each
deck sets. The ramp, convert and sine decks set it to 0.5 ns, the largest time
step of their transient analysis (tran's fourth argument, which is also
ngspice's default for a 0.5 ns print step). No step is then longer than the
delay, so d_cosim never cuts one back after Icarus has moved on. The codes now
cross mid-supply about 0.6 ns after the falling edge begins and have settled
about 1.75 ns before the rising edge that reads them. The wake deck keeps
10 ps, because the VALID time that it prints moves with the delay, and it
runs at a trtol of 1, where no time reversal has been seen. The ramp is back
at ``xtrtol=7``.

Every run below is one ``signoff sim signoff/vibfa.toml ramp --corner C``
with the extracted preamp array (its first reduced netlist, with the fingers
as ng devices), unless it says schematic, on a shared
8-core machine with up to 12 other ngspice runs, so the times carry noise of
about 10%. The time is the user time of the whole command, which includes
about 15 s for the array's extraction, and the time points are the rows that
ngspice wrote. The runs before the present deck gave the delay as a number in
the encoder's include file.

==================  =========  =========  ===========  ==========  =========================================
setting             corner     array      time points  user time   figures
==================  =========  =========  ===========  ==========  =========================================
trtol 1 (before)    typical    extracted  28493        1403 s      64 codes, 0 order breaks, DNL 0.235 LSB
xtrtol=7, 10 ps     typical    extracted  15619        830 s       same codes as at trtol 1
xtrtol=7, 10 ps     typical    schematic               574 s       time reversal at 650 ns, stopped
xtrtol=7, 0.5 ns    typical    schematic  15550        788 s       same codes as the extracted trtol 1 run
xtrtol=7, 0.5 ns    typical    extracted  15573        741 s       same codes as at trtol 1
present deck        typical    extracted  15573        728 s       same codes as at trtol 1
xtrtol=7, 0.5 ns    fast_hot   extracted  15787        764 s       64 codes, 0 order breaks, DNL 0.235 LSB
xtrtol=7, 0.5 ns    slow_cold  extracted  15155        749 s       64 codes, 0 order breaks, DNL 0.276 LSB
==================  =========  =========  ===========  ==========  =========================================

The other converter decks were run once at typical with each delay, with
the extracted array and otherwise as they are now. The 0.5 ns delay gains
them little time, and convert and sine read the same codes with it, so they
take it. The wake deck's VALID time moved with it, so wake stays at 10 ps.

=======  =======  ===========  ==========  ====================================================
bench    delay    time points  user time   figures
=======  =======  ===========  ==========  ====================================================
convert  10 ps    5753         261 s       0 code errors of 23 steps
convert  0.5 ns   5725         285 s       same codes
sine     10 ps    9003         422 s       SNDR 35.940 dB, SFDR 42.163 dB
sine     0.5 ns   8827         392 s       same codes
wake     10 ps    6485         298 s       settling 70.008 ns, VALID 67.631 ns
wake     0.5 ns   6485         298 s       settling 70.008 ns, VALID 68.121 ns
=======  =======  ===========  ==========  ====================================================

At ``xtrtol=7`` with the 0.5 ns delay the extracted ramp at typical takes 58
time points a clock, 19 of them in the first 0.5 ns after the rising edge and
20 in the first 0.5 ns after the falling edge, and only 68 steps in the whole
run reach the 0.5 ns limit. About 8 points at each edge come from the clock
source's breakpoints at the start and end of the edge, after each of which
ngspice restarts with a short first-order step and then at most doubles the
step from point to point. The rest follow the regeneration and precharge of
the 17 comparators. In the first 150 ns each point took 4.1 Newton
iterations of about 11 ms, and each iteration evaluates all of the roughly
780 PSP transistors.

Two more settings were tried on the first 150 ns of the ramp at typical, with
ngspice run by hand on the deck that signoff wrote (extracted array,
``xtrtol=7``, 0.5 ns delay). Neither was kept.

=========================================  ===========================  ==========  ==========
setting                                    time points, accepted (all)  iterations  user time
=========================================  ===========================  ==========  ==========
as kept, 10 ps delay                       1769 (2041)                  8386        92 s
as kept                                    1764 (2032)                  8385        101 s
Gear integration                           2334 (2859)                  10919       121 s
clock with tanh edges, no breakpoints      248 up to 37.5 ns (451)                  stopped
=========================================  ===========================  ==========  ==========

The clock without breakpoints stopped with "timestep too small" at 37.5 ns,
at a rising edge, after 248 points where the kept deck takes 451. We did not
look further into its cause. Longer bridge delays, other dac_bridge
edges and a smaller maximum step near the edges were not run, because none of
them removes the cut-back. A smaller step only makes a rejected retry less
likely, and costs points. Verilator through vlnggen was not tried either. Its
shim keeps no time of its own for a design without delays, so it would print
no message, but a cut-back would still leave the encoder's registers ahead of
the analog solution.

At about 12 minutes a corner on this machine the ramp is still over the 10
minutes planned for a bench.

Extracted array with the fingers written as one device
------------------------------------------------------

The first reduced netlist of the drawn array wrote the fingers of each device
as one device with ng fingers and the summed junction geometry. LVS matched
it, but the array's bandwidth bench at typical gave 281.8 MHz against
236.8 MHz on Magic's own netlist. The kit's MOS model applies given junction
geometry to the whole device without any adjustment for ng, which left the
drain of each input device with 80 fF instead of 104 fF. The fingers are now
written as m copies of the mean finger, which gives Magic's figures exactly
(236.78 MHz at typical, 213.52 MHz at slow_cold).

Timestep too small with grounded couplings
------------------------------------------

The same reduction also moved coupling capacitors under 0.3 fF to ground at
both ends, 537 capacitors in place of 1821. With the fingers as m copies, the
convert bench at typical stopped with "timestep too small" at 1.17 ns, while
the bias lines were still coming up after the start pulse on PD. The same deck
ran through with Magic's netlist as it is, with the couplings kept, and with
Gear integration. A 6 ns run of the failing deck also ran through, because
the shorter stop time gives a smaller maximum step, so the stop is a matter
of the step sequence rather than of the circuit. The couplings are kept now.
Only the floating nets are removed, which is exact and was what had doubled
the time of the DC sweeps.

Input pairs in triode at fast transistors and the low supply
------------------------------------------------------------

At the crossed corner ff, 1.08 V, 85 C with fast passives, the convert bench
read 12 settled samples wrong (``signoff sim benches/blocks/crossed.toml
convert --corner ff_lowv_hot``, extracted array). The code was one low at
x = 5.5 and one high at x = 59.5, 60.5 and 61.5, three samples each. The
misreads at x = 11.5, 23.5, 47.5 and 53.5 that we first took for middle-fold
failures are the first sample after a jump of 5 or 6 LSB. That sample comes
2.4 ns after the step, before the fine signals have settled within half an
LSB, and the convert post script leaves it out, because it counts only
samples whose input equals the previous one's. The convert run at typical
shows the same first samples at seven steps.

The settled errors are the DC crossings. The nominal crossing sweep at that
corner (extracted array) puts crossing 5 at x = 5.52 and crossings 60, 61
and 62 at 59.49, 60.42 and 61.46, so every counted error is a crossing more
than 0.5 LSB inward in an end fold. A short transient of the core with its
internal nodes saved (steps to 5.5, 30.5 and 41.5) showed every comparator
deciding the sign of its fine signal from the second sample after a step,
at 2.5 mV of input and more. The comparators, the clock and the encoder's
correction are therefore not involved.

The end folds move because the input pairs run out of drain voltage. In an
operating point at x = 4, pair B of preamps 0 to 3 has both gates between
0.93 and 1.0 V. The weak-inversion pairs need only 0.21 V of VGS at ff and
85 C, so their tails sit at 0.73 to 0.76 V, while the outputs sit 0.23 V
below the 1.075 V supply. Preamp 1, which crosses there, keeps 0.09 V of VDS
and its neighbours down to 0.04 V, against a VDSsat of 0.14 V. The output
conductance of those devices (up to 1.6 mS) shunts the 0.77 mS of the
loads. Two front-end sweeps (schematic array) separate the causes. With
the preamp array alone on a supply 120 mV higher, the worst
error fell to 0.25 LSB at x = 0, and the crossings from 1 to 63 came
within 0.11 LSB. With the folders on that higher supply instead, nothing
improved (0.63 LSB).

Trading gain for headroom does not help, because the end-fold error grows as
fast with lower preamp gain (front-end sweeps, schematic array). Input pairs
of 80u/1u, the same area with 57 mV more VGS, gave 0.60 LSB at ff_lowv_hot
and 0.37 LSB at typical. Preamp tails at 0.7, 0.8 and 0.9 times their
current gave 0.51, 0.43 and 0.45 LSB at ff_lowv_hot.

The fix keeps the load drop off the resistors instead. A PMOS source of
40u/1u on each preamp output, biased from a 70 uA copy of the preamp
reference, supplies about 33 uA, a fifth of the load current. A balanced
preamp's outputs then sit 43 mV higher at ff_lowv_hot at the same gain, and
pair B of preamp 1 at x = 4 gets 0.12 V of VDS instead of 0.09 V (operating
points, schematic array). The bleed sources turn off on the idle side of a
saturated preamp, so a saturated preamp swings about 10% less, and the
crossed closure carried that much less current. With the closure unchanged the end crossings moved
0.05 LSB inward at every corner (0.120, 0.140 and 0.210 LSB at typical,
slow_cold and fast_hot, schematic array). The closure segments went from
82 to 76.5 um (13.5 to 12.6 kOhm), which restores it.

The runs after the fix, each with ``signoff sim`` at one corner, the drawn
array extracted and everything else schematic, two at a time. They used the
first reduced netlist of the array, which wrote the fingers as ng devices
and lacked about 20% of the drain capacitance (see "Extracted array with the
fingers written as one device"). The clean-clone CI run on the final netlist
gave the same convert, crossing, wake, power and pd figures. The bandwidth
figure is the exception, see below.

=============  ============  ============================  ============
bench          corner        figure                        wall time
=============  ============  ============================  ============
convert        ff_lowv_hot   0 code errors in 23 steps     317 s
convert        typical       0 code errors in 23 steps     328 s
convert        slow_cold     0 code errors in 23 steps     349 s
convert        fast_hot      0 code errors in 23 steps     369 s
crossings      ff_lowv_hot   0.288 LSB worst (was 0.578)   26 s
crossings      typical       0.088 LSB worst (was 0.093)   30 s
crossings      slow_cold     0.085 LSB worst (was 0.089)   33 s
crossings      fast_hot      0.177 LSB worst (was 0.183)   28 s
power          typical       14.33 mW (was 14.2)           174 s
pd             fast_hot      0.643 uA from AVDD            35 s
wake           slow_cold     70.0 ns, codes in 30.0 ns     317 s
wake           fast_hot      70.0 ns, codes in 25.0 ns     291 s
crossings, 40  slow_cold     yield 1.0, worst 0.11-0.26    234 s
bandwidth      slow_cold     fine 2 at 249 MHz (was 241)   42 s
=============  ============  ============================  ============

The other four crossed corners of benches/blocks/crossed.toml also convert
without error after the fix (294 to 328 s each), and their crossings are in
the design review.

The crossings run with 40 mismatch samples gives a per-crossing sigma of
0.062 LSB median and 0.087 LSB at its worst crossing (x = 64). The earlier
design gave 0.063 and 0.094 LSB and worst errors of 0.14 to 0.28 LSB, so the
bleed sources add no visible mismatch. In the bandwidth design bench the fine
signals in mid-range lose 3% (298 to 289 MHz) to the bleed sources' drain
capacitance, while those at the low end gain 3%, because their pairs have
left triode. Those two runs used the first reduced netlist. On the final
one, with the bleed sources, the bench gives 218 to 248 MHz at slow_cold,
249 to 255 MHz at typical and 261 to 264 MHz at fast_hot. The bias line of the bleed sources slews for about 40 ns after
power-down is released and is within 14 mV of its final 0.54 V when VALID
rises at slow_cold (front end alone, schematic array). A reference of
140 uA did not change the wake figures, so we kept 70 uA.

The 70 uA reference of the bleed sources adds 0.08 mW. The preamp array's
own sign-off passed again with the shorter closure (DRC, LVS, bandwidth of
236.9, 214.7 and 278.5 MHz at typical, slow_cold and fast_hot), and the
array is now 435.0 x 122.2 um. The bleed sources are not drawn yet.

Wake-up fit caught on the release kick
--------------------------------------

The first fit of the front end's wake-up gave a delay of 0 and a time
constant of 16.3 ns at typical (``frontend_wake``, schematic blocks with the
drawn array extracted). The fine outputs kick for about 0.5 ns when PD falls,
and the summed swing passed 10% of its final value in that kick, 0.05 ns
after the release. The fit now takes the last 10% point before the 90% point,
which gives 10.4 ns and 11.0 ns, and it fails when the swing still moves by
more than 1% over the last fifth of the record.

Model ramp too slow for 1000 draws
----------------------------------

The model's first static transfer was a ramp of 32 points an LSB. Icarus
took 0.3 ms a clock for it, 25 s for 20 mismatch draws, so 1000 draws would
have taken about 20 minutes. The static transfer now reads the model once
between each pair of neighbouring decision points, about 70 points a draw,
and gives each code's width exactly (doc/model.rst). The 100 draws of the
trial took 7 s.

Power of one corner in the flow's metrics
-----------------------------------------

With CORNERS = slow fast, the stock flow's final report writes the power of
each corner under one metric name, so 6_report.json keeps only the last
corner's (fast, 805 uW in the first run of the encoder). A figure read from
that metric would have been named for both corners. flow/figures.py reads the
power of both corners from the report_power tables in 6_finish.rpt and prints
the larger, and fails if either is missing. The slack metrics were checked
against report_checks at each corner in a session on the final database and
its extracted parasitics, and they are the worst over both corners.

Noise analysis with a save list
-------------------------------

The first noise bench stopped with "no data saved for Noise analysis", because
its control block began with a ``save`` of the two fine nodes, as the
bandwidth bench does. ngspice keeps only the saved vectors, and the noise
plots are not among them. The noise bench now saves nothing. When we split the
output noise by device (a summary count of 1 on the noise line and ``print
all`` in the second plot), the bare per-device lines of the OSDI devices held
values that did not add up to the total, while the lines that carry a
noise-source suffix do. For one rppd resistor alone the suffixed lines gave
4kTR of its 267 Ohm at 27 C, so the kit's resistors do make thermal noise.

Model optimistic at high input frequency
----------------------------------------

The first model put one pole, at the fine signals' 252 MHz bandwidth, after
the fold. At typical it agreed with the transistors at 7/128 and 17/128 fs
(37.1 against 37.0 dB, 36.7 against 36.9 dB) but gave 27.7 dB at 59/128 fs,
where the transistors gave 19.6 dB (``make sndr-frequency``). The bandwidth
bench then showed that the comparators' two gain stages bring the bandwidth
from the input to the StrongARM's input down to 159 MHz, against 255 MHz at
the fine signals. The model now has the preamps' pole before the fold and the
folders' pole and two gain-stage poles after it, which gives 24.4 dB at
59/128 fs. A second attempt carried each crossing's delay under a 10 LSB/ns
ramp (``crossing_delay``, 1.32 to 2.09 ns) as a shift in proportion to the
input's slope. It gave 31.1, 24.6 and 14.1 dB at 7, 17 and 59 of 128 bins,
far below the transistors at the two lower frequencies, and was not kept
(Python trial on the typical sweep, not committed).

Looser tolerance on the ramp
----------------------------

To bring the ramp under the 10 minutes planned for a bench, it was run once
with reltol 3e-3 in place of 1e-3 at typical (``signoff sim``, schematic
blocks with the array extracted). It took 716 s against 867 s, but its code
histogram changed (largest DNL 0.276 against 0.235 LSB), so the tolerance
changes what the bench measures and was not kept. The ramp stays over its
budget (pending list, bench-time).

Charge tolerance for the converter runs
---------------------------------------

Device evaluation takes most of a converter transient. In the first 120 ns of
the convert deck at typical, ngspice's accounting gave 67 s of 78 s to
loading the matrix, at about four Newton iterations for each of about 60
time points a clock, half of them in the quarter nanosecond after each clock
edge. The time a clock can therefore only come down with fewer time points
or iterations. Four settings were tried on that 120 ns run (``signoff sim``
with the deck cut short, schematic blocks with the array extracted):

==================  ============  ===========  =============================
setting             iterations    time points  result
==================  ============  ===========  =============================
as before           6698          1647
abstol 1e-9         2912          62           stopped at 1.6 ns
vntol 1e-4          6647          1647
chgtol 1e-13        5432          1077
chgtol 3e-14        6022          1422
Gear                8964          2346
xmu 0.3             6575          1607
==================  ============  ===========  =============================

At chgtol 1e-13 the sine at typical stopped at 3.04 ns with "timestep too
small" and trouble at node avdd. With 20 pF of MIM decoupling from AVDD to
AVSS it ran through and gave 36.71 dB against 36.93 dB, but the ramp at
slow_cold still stopped at 758 ns, 0.6 ns after a rising clock edge, so that
tolerance was not kept, nor the decoupling, which had not changed the time.
At chgtol 3e-14 the ramp at slow_cold took 603 s against 684 s of CPU and
gave the same 265 codes, convert at fast_hot gave 0 errors and wake at
slow_cold 70.0 ns, and the sine at typical took 440 s and gave 36.88 dB
against 36.93 dB (one of its 144 codes, a sample on a threshold, came out one
code lower). A clean-clone CI run with the converter decks at 3e-14 then
stopped the ramp at ff_lowv_hot at 303 ns, 0.7 ns after a rising clock edge,
with "timestep too small". The same deck ran past that instant after the
comparator tails were refingered, so the failure moves with small changes of
the circuit and can come back anywhere. Every converter deck is back at
ngspice's default charge tolerance.

The encoder's bridges and d_cosim take about a fifth of the time at the same
iterations: the first 120 ns of convert at typical took 83.9 s with them and
67.8 s without, both run at once. Built with Verilator (ngspice's vlnggen) in
place of Icarus, the encoder took that run from 79.0 s to 76.2 s, too little
to change the CI time, so it was not pursued.

Unsized foot strap in the drawn array
-------------------------------------

The first drawn array fed all 34 tails through one foot strap, a 0.4 um
Metal2 line about 470 um long with a half of the shared footer at each end.
A ladder estimate at 88 mOhm/sq put the tails of preamp 8 42 to 47 mV above
the ends of the strap, so the centre tails ran 21 to 25% low, and the strap
carried several mA per um of width against the kit's 2 mA/um. With the
strap's resistance added to the extracted netlist, the nominal crossings
reached 0.134, 0.207 and 0.395 LSB at typical, slow_cold and ff_lowv_hot,
and zero_crossings fell to 0.95 over 20 samples. No bench had seen it,
because the array's extraction holds capacitance only. The AVDD bus (2 um of
Metal2) and the AVSS rail (1.2 um of Metal1) carried the same current
unseen.

Each preamp now has its own footer beside its tails, on a plate with via
columns, and AVSS and AVDD run on Metal2 to Metal5 tied to TopMetal1 buses
fed at both ends. ``python3 -m vibfa.buses`` estimates the drops from the
drawn metal at the kit's maximum resistances: at most 0.85 mV along AVSS,
1.26 mV along AVDD and 1.20 mV from a footer to its tails (fast_hot), every
current density under a tenth of the kit's limit and every narrow piece under
half of it. The nominal crossings came out at 0.092, 0.093 and 0.292 LSB at
typical, slow_cold and ff_lowv_hot. The preamplifier array layout
document gives the runs (Foot and supply nets, Inside the converter).

Comparator tails on the fold bias line
--------------------------------------

The comparators' gain-stage tails were single 3 um fingers against a fold
reference of six 7.5 um fingers, all 4 um long. The narrow finger has a
higher threshold, so in an operating point of the whole core at x = 32
(schematic, array extracted) the tails carried 14% less than their share of
the reference current at slow_cold and 9% less at typical, on top of a
reference that itself runs low. Every tail on the line is now built from
0.75 um by 4 um unit fingers of the reference (60 in the reference, 21 in a
folder tail, 10 in a coarse-delay tail, 4 in a comparator tail), which keeps
the line's gate area. A split into 1.125 um fingers was also tried. It kept
the folder and coarse-delay tails at their currents as well, but made a
comparator tail three fingers and 33.75 uA, and with the 0.75 um unit the
coarse-delay tails move from 78.5 to 75 uA instead. The comparator tails
still run 4% (first stage) and 6% (second stage) under their share at
slow_cold. Their drains sit at 0.41 and 0.34 V against the diode reference's
0.69 V, with 0.32 V of saturation voltage, so the second stage's tail is near
the edge of saturation there.

Comparison in an ngspice control loop
-------------------------------------

The first run of the 40-comparator offset bench wrote a file named
``threshold`` into its run folder, and the search took each output's voltage
for its decision. The loop compared ``v(out) > threshold``, and ngspice reads
``>`` on a control line as output redirection. The bench now uses ``gt``.

Comparator latches balanced at the operating point
--------------------------------------------------

One of six mismatch draws of the converter ramp at typical stopped with
"timestep too small" about 1 ns into the run. We found such a draw again with
a 4 ns cut of the ramp deck (``signoff sim`` at typical, six samples of each
of seeds 2 and 4 to 17, schematic blocks with the array extracted): sample 4
of seed 15 stopped at 1.006 ns. In the operating point CLK is low, so every
StrongARM precharges and every set-reset latch holds with both inputs low.
The operating point then leaves each latch balanced at its metastable point,
with both outputs near 0.62 V. In the nominal netlist they stay there until
the first rising CLK edge decides them, but with mismatch the latch of fine
signal 11 drifted off and its regeneration stopped the time step. Each
latch now starts with outp low (``.ic`` in the converter fixture), as after a
decision of 0. The same draw then ran through, and so did every draw of seeds
15 and 18 to 23 in the cut deck.

Trims scrambled in d_cosim
--------------------------

The first wrapper of the logic top gave d_cosim one output port of 127 bits.
In ngspice the trims came out shifted by 12 places and only the first 32
nodes ever changed, because the Icarus shim keeps one 32-bit word for each
port. The wrapper now splits the outputs over six ports of at most 32 bits,
which the shim joins in order, so the include still lists one vector of 127
nodes. A hand run of benches/blocks/encoder_cosim.sp with benches/logic.inc in
place of the encoder's lines gives the encoder's codes, every trim at 64 and
CALMODE low.

Trims over the code budget
--------------------------

The first routed logic top missed setup by 0.47 ns (slow Liberty corner) on
the trim outputs, which had been given the output budget of CODE (1 ns before
the next rising edge). The zero-correction select fans out to all 119 trims
through a buffer tree, behind 0.7 ns of clock tree. No register reads the
trims, and the comparators' first decision after a change is never counted, so
the trims and CALMODE now only have to arrive before the next rising edge. The
routed logic meets that with 0.30 ns to spare.

Slow routing of the logic top
-----------------------------

With the calibration joined to the encoder, the stock flow took about 7
minutes of wall time and 10 minutes of user time on two cores, against 163 s
for the encoder alone. The detailed router took 400 s of CPU and the global
route 99 s. Pin access ran twice, once in each of them (85 s and 69 s of
CPU), and the router made three full passes of about 100 s each. The
violations of its first pass (410) were same-net spacing on Metal2 next to
Via1 landings spread over the core, not congestion: the global route filled
24% of Metal2, 16% of Metal3 and almost none of Metal4 and Metal5.

Three settings were kept. The detailed router takes ``-no_pin_access`` and
reuses the access points that the global route left in the database, with
the same routing result. Every cell has a free site either side, which
brings the global route's pin access from 85 s to about 25 s of CPU. Signals
are routed on Metal2 and Metal3 only, and each pass of the detailed router
took about half the CPU it took with Metal2 to Metal5. The slack and the
routing figures are met at each step. The user times below come from
``/usr/bin/time -v bash flow/run.sh`` and vary by up to a third with the
load of the machine (the last run took 387 s beside other simulations).

=================================================  ==========  =========  =========  ========  ==========
settings                                           user        wall       setup ns   hold ns   violations
=================================================  ==========  =========  =========  ========  ==========
as before (logs of the earlier run)                about 600   7 min      0.299      0.121     0
``-no_pin_access``                                 496 s       5:48       0.299      0.121     0
and one site of padding                            488 s       5:41       0.256      0.120     0
and Metal2 to Metal4                               317 s       3:50       0.258      0.121     0
and Metal2 to Metal3 (kept)                        277 s       3:24       0.258      0.120     0
and no port buffers (not kept)                     348 s       4:14       0.229      0.107     0
=================================================  ==========  =========  =========  ========  ==========

The port buffers stay, because the run without them was slower. The
platform's own tracks, which miss the cells' grid, made 678 classes of pin
access in place of 63 and took 442 s of CPU for pin access alone. Vias in the
Metal1 pins (``VIA_IN_PIN_MIN_LAYER`` and ``VIA_IN_PIN_MAX_LAYER`` at Metal1)
left the NAND4 inputs with no access point.

First cut of the calibration mux and trim DAC
---------------------------------------------

The first calibration circuit in each comparator had a mux of three PMOS
switches on the first pair's gates and a 7-bit current-steering DAC: one
1.5u/4u device on the fold bias line (about 14 uA) feeding a divider of 128
fingers of 0.15u/15u with gates on AVDD, whose binary groups PMOS switches
steered to a tap 0.3 of the way down either first-stage load, with the bits'
complements from inverters in the cell. On the schematic (``signoff sim``,
array extracted) its step was 0.214 mV at slow_cold and 0.278 mV at fast_hot,
with a range of at least +-13.5 mV, monotonic at every measured code in 8
mismatch samples at fast_hot (``comparator_trim`` design bench). It missed
four budgets. The bandwidth to the StrongARM input fell by 6.8 and 7.1% at
ff_lowv_hot against 5% (bandwidth bench), the coarse input capacitance rose
from 37.9 to 41.8 fF at typical against 40 fF, the fold bias line was 1.24%
short of its final value at VALID at ff_lowv_hot against 1% (wake bench),
and the step grew by 31% from -20 to 85 C (a DC check at tt, 1.2 V), where it
was to stay a fixed voltage. On the way, a divider tapped at the middle of the
load lost saturation at fast_hot and halved the bandwidth, a cascode under
the tap left the steering switches nearly off at slow_cold, and a mux with two
switches on each gate added 4 fF of input.

It also added 44 MOS and two resistors to the comparator's 37 devices, and the
power bench took 298 s against 177 s. That cost is the design review's C8, and
the circuit is not in the converter. A next cut needs far fewer devices (the
complements from the logic, a voltage DAC from the logic's outputs into a
small steering pair whose transconductance tracks the first pair's) and a
divider bias that keeps its drains saturated at the hot corners.

CI time with the logic top
--------------------------

With the logic top routed and run in every converter deck, a clean-clone
.ci/run (commit 59e308e) took 28 min 40 s and 158.7 core-minutes, against
147.9 for commit d5093ad. Each converter deck took exactly as many time
points as before (convert, ramp, wake, sine and power, every corner), so the
logic top costs the transients nothing, and their run times moved by -17 to
+19% with the machine. The flow of the logic top took 337 s of CPU against
131 s for the encoder alone (the steps' own CPU times in the flow's logs). Three changes were tried against it:

- The converter's sign-off on one core less than the machine has, so that it
  and the array's run never crowd the cores. The user time did not fall and the
  run took 4 minutes longer, so every core is used again.
- The flow on one thread (NUM_CORES=1). It took 325 s of CPU against 337 s
  on two threads, within the machine's spread, so two threads stay.
- No bridges on the logic's outputs, with the codes taken from the digital
  nodes. A 150 ns cut of the convert deck at typical took 1766 time points
  against 1792 and 105 s against 101 s, so the bridges stay.

Three changes were kept. The wake bench's operating point is taken with PD
high, which is already the long power-down, so PD is now released at 22.5 ns
rather than 102.5 ns, with the same 197.5 ns after it. At slow_cold that run
gave the same settle_ns (70.008 ns) and took 163 s. model_mc now runs the
offset deck with the 20 fine comparators whose sigma it uses, which halves
that run (144 s against 294 s at typical, two samples side by side). And the
CI flow routes the encoder alone again, with the settings it had (147 s of
user time in all, against 199 s with the logic top's settings), while
``make flow`` routes the logic top. With the wake change alone the CI run of
commit 1a4ebea took 26 min 16 s and 153.0 core-minutes.

The machine's own speed moved more than any of these. The CI run of commit
e0e8c83, with less to simulate than that of 1a4ebea, took 30 min 23 s and
164.9 core-minutes: every converter deck took the same time points as before,
and 20 to 25% longer (the ramp 1072 to 1142 s a corner against 876 to 915 s,
the power bench 249 s against 178 s).

Clock edges without breakpoints, second try
-------------------------------------------

The ramp spends about 8 of its 58 time points a clock after each of the clock
source's breakpoints, so a clock without breakpoints was tried again on a
60 ns cut of the convert deck at typical (ngspice by hand on the deck that
signoff wrote, extracted array, ``xtrtol=7``), three runs side by side.

=====================================================  =============  ==========  =========
clock source                                           points (all)   iterations  user time
=====================================================  =============  ==========  =========
PULSE, 50 ps edges (as kept)                           714 (827)      3316        46.9 s
SIN, 200 MHz, starting at its minimum                  stopped        5252        37.2 s
B source, dvdd/2 (1 + tanh(3 sin(2 pi f t)))           384 (525)      4735        60.2 s
=====================================================  =============  ==========  =========

The sine clock stopped with "timestep too small" at 17.6 ns, 0.13 ns after a
rising edge. The smooth square wave ran through with half the time points, but
each took 9 Newton iterations against 4, so the run took 28% longer. Without
the breakpoints ngspice steps into the comparators' regeneration with a long
step and then cuts it back, so the breakpoints stay.

NAND latch on the StrongARM nodes
---------------------------------

To cut the converter's run time we replaced the comparator's two buffers and
NOR latch (12 MOS) with a NAND set-reset latch read straight from xn and xp
(8 MOS), which takes each comparator from 33 to 29 MOS and the core from 832
to 764. Each node drove the
bottom NMOS of its NAND, so in precharge both nodes saw the same gates
whatever the held state. The NAND's threshold has to stay below the common
dip of xn and xp, which reaches 0.528 V at slow_cold and 0.533 V at
ff_lowv_hot with 1 mV in. A 2u stack against a 0.3u PMOS stayed well below
it but drove the 40 fF output wire so weakly that the slowest edge took
1.88 ns at slow_cold against 1.21 ns. A 3u stack against a 1.5u PMOS was
faster than the NOR latch at every corner, with its threshold (held-low
output up by a tenth of the supply, DC sweep of one NAND) at 0.530 and
0.515 V. These figures come from design decks with the regeneration bench's
circuit that are not kept.

With the 3u and 1.5u latch, ``signoff sim`` of the schematic gave:

.. list-table::
   :header-rows: 1

   * - figure (bench)
     - NOR latch
     - NAND latch
   * - delay with 1 mV in, fine, typical, slow_cold, fast_hot, ff_lowv_hot (comparator_delay)
     - 0.79, 1.21, 0.66, 0.86 ns
     - 0.74, 1.09, 0.63, 0.83 ns
   * - delay from the CLK pin, 1 mV in, typical (comparator_regeneration)
     - 1.18 ns
     - 1.03 ns
   * - input capacitance and kickback, fine and coarse, every corner (comparator_input)
     - 35.4 fF and 6.3 mV at typical
     - within 0.1 fF and 0.1 mV at each corner
   * - power of 17 and the clock buffer, typical (comparator_power)
     - 2.11 mW
     - 2.16 mW
   * - AVDD and DVDD leakage of 17, fast_hot (comparator_leakage)
     - 0.25 and 0.23 uA
     - 0.29 and 0.25 uA
   * - pd_current, fast_hot (pd)
     - 0.55 uA
     - 0.58 uA
   * - code errors, typical and ff_lowv_hot (convert)
     - 0 and 0
     - 0 and 0

The larger gates on xn and xp cost the extra power and leakage. A 60 ns cut
of the convert deck at typical, run side by side with the same cut on the
NOR latch, took 720 time points against 714 and 41.3 s against 42.6 s, with
the load time down from 30.4 to 28.8 s. That is 5%, less than the 8% of the
MOS that went.

Two faults kept the NOR latch in place. The dip cannot stay above the NAND's
threshold at the smallest inputs, where it reaches about 0.49 V at
slow_cold. The held-low output then lifts and the NAND's PMOS turns on with
its drain at the held level, so xn and xp see slightly different loads in the
two held states and the comparator leans against its last decision. Stepping
the input by 10 uV a sample in the design deck, the trip point was about -35
and +15 uV after a held 0 and a held 1 at slow_cold, and -100 and -10 uV at
ff_lowv_hot. The NOR latch switched within one step of zero in the same deck.
A 6u stack with a 1u PMOS or a 2u stack with a 0.5u PMOS left a spread of
110 and 70 uV at ff_lowv_hot.

The wake bench at slow_cold then stopped with "timestep too small" at 38.56
ns, about 1 ns after a clock edge, while all 17 comparators, seeing exactly
equal inputs after power-down, flipped their latches in step. The same deck
with the NOR latch ran through (settle_ns 70.008 ns). A 2u
stack with a 1u PMOS stopped at 38.48 ns. A 4u stack with a 1u PMOS ran
through with the same settle_ns, but it was slower than the NOR latch at
ff_lowv_hot (0.95 against 0.86 ns in the design deck), and the stop depends
on the step history, so passing one corner shows little. A cheaper latch
must give xn and xp gates whose other terminals do not move with the held
state, as the buffers do.

MIM capacitors for the input neutralisation
-------------------------------------------

The two neutralising MOS capacitors of the first gain stage (XMna and XMnb)
were replaced by the kit's cap_cmim, 1.85 um square, which gives the 5.4 fF
that XMna presents between its gate and its tied source and drain at
typical (an AC run of the device alone at the comparator's bias). The MOS
capacitor tracks the drain overlap it cancels within 3% from slow_cold to
ff_lowv_hot, while the MIM moves by 10% either way with its own corner. With
``signoff sim`` of comparator_input on the schematic, the MIM gave the
figures below (the MOS column at ff_lowv_hot from the same bench on
2026-12-21, the others from 2026-12-20):

.. list-table::
   :header-rows: 1

   * - figure, typical, slow_cold, fast_hot, ff_lowv_hot
     - MOS capacitors
     - MIM capacitors
   * - input capacitance in evaluation, fine
     - 35.4, 34.6, 36.7, 36.3 fF
     - 34.1, 31.4, 36.9, 36.3 fF
   * - input capacitance in evaluation, coarse
     - 37.9, 36.5, 42.8, 41.8 fF
     - 37.0, 33.7, 43.1, 42.0 fF
   * - peak kickback, one input, fine
     - 6.3, 3.4, 13.2, 6.3 mV
     - 7.1, 3.9, 14.2, 6.7 mV
   * - peak kickback, one input, coarse
     - 6.4, 3.4, 14.4, 6.8 mV
     - 7.2, 4.0, 15.5, 7.3 mV

The input capacitance rose at fast_hot (by 0.12 fF fine and 0.26 fF coarse)
and ff_lowv_hot (0.05 and 0.17 fF), where the MIM is at its smallest, and
the kickback rose at every corner, also where the MIM is the larger of the
two. We take the difference to be the gate and junction
capacitance to AVSS that the MOS capacitors add on the input and on the
first stage's outputs, which the MIM lacks, but did not separate it. A
smaller MIM would lower the kickback but raise the input capacitance
further, so the MOS capacitors stay.


Second cut of the calibration mux and trim DAC
----------------------------------------------

The second cut added six MOS to each comparator. Three equal 2u/0.13u PMOS
switches form the mux, with XMna and XMnb moved behind them onto the pair's
gates, and one inverter in the core gives the row CALMODE's complement. A
trim pair at XMa's current density (2.75u/0.5u, two fingers a side) sits on
the first stage's loads, with its tail a finger taken from the second stage's
tail, so the fold bias line carries the gates it had. An R-2R ladder of 22
equal rhigh units (about 209 kOhm each) from the trim bits, divided to a
tenth at the pair's gates, sets its differential input. The trim's worth is
then a ladder voltage times a ratio of matched transconductances, and the
step moved by less than 0.2% from -20 to 85 C at ss, 1.08 V and ff, 1.32 V
(``comparator_trim`` design bench, schematic, array extracted). Its step was
0.219 to 0.268 mV over the four corners and its range at least +-12.46 mV,
monotonic over 32 comparators in 8 mismatch samples at fast_hot. The
bandwidth to the StrongARM input fell by 0.8 to 3.3%, the active power rose
to 14.38 mW at typical, wake_up stayed at 70.0 ns at slow_cold, and convert
gave no code error at typical and ff_lowv_hot.

It missed five budgets, and is not in the converter:

- With mismatch the step at the carry into bit 6 reached 0.339 mV at
  fast_hot (7 of 32 comparators over 0.3 mV). The ladder's units have 0.25
  step of sigma there, and a ladder several times larger would be needed.
- The fold bias line was 1.008% short at VALID at ff_lowv_hot, against 1%
  (0.997% without the trim in the same deck).
- The wake bench at ff_lowv_hot stopped with "timestep too small" 1.3 ns
  after PD fell, where every comparator regenerates from balanced inputs.
  The dividers hang on pdb, and their 45 uA and capacitance there are the
  suspected cause. The same run folder ran through with ngspice's default
  trtol for XSPICE decks.
- The coarse comparators' input capacitance rose to 55.0 fF at fast_hot
  against 40 fF, and the fine ones' by about 7 fF.
- A ladder settles to half a step in 55 to 116 ns after the carry into bit 6,
  so the logic's S of 2 clocks would need to become about 24, and the
  ladders drew 46.7 uA from DVDD in power-down at fast_hot, because they
  hold their codes.

The six MOS cost 21% of the run time of a 60 ns cut of the convert deck at
typical (47.8 s against 39.6 s side by side, the same time points), so the
converter's transients in CI would grow by about a fifth with it.

CI time, shorter decks and shared model runs
--------------------------------------------

The budget aimed at for room is 25 minutes and 125 core-minutes. These
changes were made against it, each with the figures of its rows unchanged:

- The convert deck holds each step 3 clocks after a 15 ns first step, where
  it held 4 after 40 ns. The first sample after a step is still settling and
  is not judged, so every step still gives two judged samples. 350 ns against
  480 ns of transient.
- The ramp starts after 10 ns at -0.5 LSB instead of 40 ns. The cut is six
  whole clocks, so every sampling edge sees the x it saw before.
- The crossing sweep steps by 0.1 LSB instead of 0.05 LSB. On the slow_cold
  mismatch samples of the CI run of commit 1004272 (schematic, array
  extracted), every crossing found from every other point lay within
  0.0001 LSB of the full sweep's, and a run takes 8.5 s against 12 s.
- The model benches share identical block runs within one sign-off run
  (doc/model.rst), so the sweep and the regeneration run at typical are
  simulated once for model_fs8, model_hf, model_static and model_mc.
- The comparators, folders and coarse delay no longer carry their own
  pull-downs of the fold bias line, which the bias generator already pulls
  to AVSS in power-down (21 MOS).

The clean-clone .ci/run of commit 4d355a0, with these, took 22 min 42 s and
132.9 core-minutes on eight cores, against 31 min 4 s and 161.6 for commit
1004272, and the machine was faster that day (the ramp, six clocks shorter,
took 888 to 926 s a corner against 1087 to 1149 s). The wall time is within
25 minutes and the user time is not within 125 core-minutes.

Three more changes followed it. KLU in the preamp array's bandwidth deck took
its slow_cold run from 144 s to 6 s with the same gains to 1e-9, and in the
model's bandwidth, front-end wake-up and comparator offset runs it took 10 to
40% off with the same figures. The active power is averaged over 15 clocks
after the 50 ns lead-in instead of 40, which moved it by 0.005% at typical.

Two looser tolerances were tried on the 60 ns cut of the convert deck at
typical and not kept: abstol 1e-10 and vntol 1e-5 took 3268 and 3309 Newton
iterations against 3316, with the same 714 time points.

Listing the benches longest first in signoff/vibfa.toml did not change the
order in which signoff starts them, which follows the rows, so it was taken
back.

With all of these the clean-clone .ci/run of commit 6420c11 took 22 min 8 s
and 127.4 core-minutes, still 2.4 over the 125 aimed at. Every figure of the
run of 4d355a0 came out the same, and the active power moved from 14.2684 to
14.2691 mW. The converter's transients (ramp, convert, wake, sine and
model_fs8's sine) make about 100 of those core-minutes, and a sixth of them
is the fs/8 sine simulated a second time for model_fs8. The run of commit
a6c9b25 an hour later, with the same decks and figures, took 23 min 31 s and
138.0 core-minutes, each converter bench 5 to 15% longer than in the run of
6420c11.

First cut of the comparator-row calibration bench
-------------------------------------------------

A first cut of the calibration bench was built on the first cut of the
calibrated comparator (44 added MOS). It runs the 17 comparators on the real
clock buffer and bias generator, each input through an rppd of its node's
Thevenin resistance in the core (223 to 326 Ohm for the fine nodes and
809 Ohm for the coarse inputs at fast_hot), and the logic top with a
bench-only parallel binary search of the trip points through d_cosim, ten
halvings of +-8 mV after VALID. A seeded random current between the pair's
two gates stands for the comparator's noise while CALMODE is high, because
the mux ties both gates to inp then.

At fast_hot over two mismatch samples (``signoff sim ... --samples 2``,
schematic) it took about 27 core-minutes a sample. Sample 2 gave a residual
of 0.0507 LSB rms against 0.05 and a worst of 0.093 LSB against 0.1, at the
smallest fine slope of 5.88 mV per LSB. Every trip point came out negative,
by 0.20 mV on average for the fine comparators and 0.43 mV for the coarse
ones, more than the search's truncation explains. Sample 1 stopped with
"timestep too small" at 1138 ns, during the trip search, and only 0.57 of
the intended noise reached the gates. One dac_bridge for all 298 outputs
crashed ngspice while it read the deck, so the outputs go through bridges of
at most 60. The bench is not in the design, because the comparator it needs
is not, and at this cost two samples would take more than CI has.

Logic left out of the active power
----------------------------------

The power bench left the logic top out, because in the converter decks it
runs in Icarus and draws nothing from the supplies, so active_power held the
analog part alone (14.27 mW). With the routed logic top on transistors beside
it, the whole macro drew 18.70 mW at typical against 16 mW, 4.43 mW of it in
the logic (``signoff sim signoff/vibfa.toml power --corner typical``, analog
part schematic with the array extracted, logic routed and extracted). With
CAL held high the calibration's 244 registers never change, but each was
clocked at every cycle through its own clock inverter and the tree that fed
them. Their clock now passes a latch-based clock gate of the kit, which runs
only while a calibration is pending or running, and the same run gives
0.87 mW for the logic and 15.14 mW in all.

Core and logic in one power deck
--------------------------------

The first bench for the whole macro put the routed logic top (17,348 MOS)
beside the core in the power deck. Its operating point took about three
minutes of gmin stepping, because every latch of the flip-flops starts
undecided, and the run stopped at the bench's 15-minute limit, against about
30 s for the core alone (about 830 MOS). The logic now runs in a deck
of its own at the same corner, for two clock periods after the encoder has
left reset, with its supply, CAL and PD rising together in the first 0.1 ns,
so that the operating point finds the flip-flops unpowered. It takes about
3.5 minutes at typical, and the two decks' powers are added. Two ways to
shorten it were tried on that deck at typical and not kept: reltol 1e-2
stopped with "timestep too small" at 13.2 ns, and a largest time step of
1.25 ns saved 2% of its 220 s, because the edges set the time points.

A node taken for a parameter
----------------------------

The first logic deck gave a logic power of exactly 0 and a clock tree that
never moved. Its supply node was named dvdd, like the deck's parameter, and on
an instance line of about 100 nodes or more ngspice replaces a node named as a
parameter by the parameter, so the logic's supply pin sat on a node of its own.
A kit inverter inside a subcircuit of 99 nodes kept its supply, and inside one
of 102 lost it. The node
is now named supply, and a test checks that no node of the logic's instance
shares a parameter's name. The power command also fails when the logic draws
no power or its codes stay 0.

Latency balancing behind the clock gate
---------------------------------------

With the calibration's registers behind the clock gate, the flow's CTS
balanced the registers on CLK against the deeper gated tree with five delay
buffers ahead of the encoder. They toggle at every clock and put CODE 0.35 ns
later (1.505 ns from the falling edge at the slow corner), which left
-0.005 ns of setup slack on CODE. With ``-no_insertion_delay`` CODE came at
0.852 ns, but the trims' half-cycle path to the pins kept only 0.050 ns,
because the flag that selects zero correction sat behind the gate's
latency. ``SETUP_SLACK_MARGIN = 0.3`` gained 0.022 ns for 228 s of user
time against 181 s and was not kept. The two progress flags that select the trims moved to CLK, and the
routed logic top closes with 0.355 ns of setup slack.

Job server in the flow
----------------------

``make test`` builds the extraction and the logic's flow side by side with
``make -j 3``. The job server passed down to the flow's own make, which then
ran its steps at once and stopped in the floorplan for want of a file that
an earlier step writes. flow/run.sh now clears MAKEFLAGS before it calls the
flow.
