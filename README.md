# VIBFA

VIBFA is a 6-bit, 200 MS/s fractional folding-and-interpolating ADC hard macro
on IHP SG13G2, built from sg13_lv devices and rppd resistors. It sits in the
baseband of a burst-mode UWB receiver, which powers it down between bursts. It
runs from 1.08 to 1.32 V and -20 to 85 C. Full scale is 0.8 V differential, so
1 LSB is 12.5 mV.

Seventeen double-differential preamplifiers compare the input with a 16-segment
reference ladder. Their outputs are averaged on both sides, and the averaging
chain is closed end to end with crossed polarity, which the odd count makes
symmetric without dummy amplifiers. Three folders take every third preamp, and
a ring of 24 resistors interpolates their outputs by four into twelve fine
signals. Five preamp outputs feed the coarse comparators through a
delay-matched stage. Twelve fine and five coarse comparators sample on the
rising clock edge, and a ROM-and-adder encoder turns the circular fine code and
the coarse count into the binary code.

```
VINP/VINN --> 17 preamps --> 3 folders --> interpolation ring --> 12 fine comparators --+
VREFP/VREFN -> ladder --'   (averaged)     (x4, rppd)                                    +--> encoder --> CODE[5:0], VALID
   preamps 3, 6, 9, 12, 15 --> coarse delay stage --> 5 coarse comparators -------------+    (ROM + adder)
IBIAS --> bias generator --> every tail    CLK --> clock buffer --> 17 comparators    PD --> tails, ladder, logic
```

## Results

The converter's figures come from hand-written SPICE blocks with the kit's
devices, junction areas and estimated wire loads, with the preamp array
simulated from its drawn layout: Magic's extraction, reduced by
`python3 -m vibfa.netlist` and matched to the schematic by LVS before the
benches run (doc/preamp_array_layout.rst). signoff's tables label such mixed
runs "schematic". The logic top's share of the active power comes from its
routed netlist on the kit's transistor cells with the flow's extracted net
capacitance (below). The model rows come from the real-number model
(doc/model.rst), whose parameters come from block runs at the same corner in
the same command. Transient SNDR contains no device noise, because ngspice's
devices are silent in transient analysis. doc/datasheet.rst gives every row
with its run, the main curves and the figures a receiver's designer needs.

| row | limit | figure | corners | from |
|---|---|---|---|---|
| convert_typical | 0 code errors | 0 of 23 steps | typical | schematic, array extracted |
| convert_corners | 0 code errors | 0 at each corner | typical, slow_cold, fast_hot, ff_lowv_hot | schematic, array extracted |
| sndr_fs8 | at least 34 dB | 36.98 dB (SFDR 44.3 dB, ENOB 5.85) | typical | schematic, array extracted |
| ramp_all_codes | 64 codes | 64 at each corner | typical, slow_cold, fast_hot, ff_lowv_hot | schematic, array extracted |
| ramp_monotonic | 0 steps | 0 at each corner (largest DNL 0.28 LSB) | typical, slow_cold, fast_hot, ff_lowv_hot | schematic, array extracted |
| zero_crossings | yield at least 0.9 | 1.0 (40 of 40, worst errors 0.14 to 0.28 LSB) | slow_cold | schematic, array extracted |
| wake_up | at most 150 ns | 70.0 ns at each corner | typical, slow_cold, fast_hot, ff_lowv_hot | schematic, array extracted |
| pd_current | at most 5 uA | 0.55 uA | fast_hot | schematic, array extracted |
| active_power | at most 16 mW | 15.14 mW, of which the logic 0.87 mW | typical | schematic, array extracted, logic routed and extracted |
| convert_ff_lowv_hot (own) | 0 code errors | 0 of 23 steps | ff_lowv_hot | schematic, array extracted |
| crossing_systematic (own) | at most 0.05 LSB | 0.091, 0.094, 0.179, 0.288 LSB, missed | typical, slow_cold, fast_hot, ff_lowv_hot | schematic, array extracted |
| crossings_nominal (own) | every crossing within 0.3 LSB, no mismatch | all 65 at each corner | typical, slow_cold, fast_hot, ff_lowv_hot | schematic, array extracted |
| model_agreement | within 1.5 dB | +0.97 dB (model 37.95 dB, transistors 36.98 dB) | typical | model and schematic |
| model_sndr_hf (stretch) | at least 31 dB | 22.5 dB at slow_cold, missed | all four | model |
| model_dnl_yield (stretch) | at least 0.99 | 0.003 of 1000 draws, missed | typical | model |
| model_static_dnl (own) | at most 0.5 LSB | 0.053 LSB | typical | model |
| model_codes_mismatch (own) | at most 0.02 of the samples more than 1 LSB apart | 0 | typical | model and schematic |
| model_codes_rms (own) | at most 0.5 LSB | 0.364 LSB | typical | model and schematic |
| logic_bench, logic_bench_codes, logic_reset | 0 failures, at least 64 codes, 0 unknown outputs | 0, 64, 0 | | model and RTL logic top on ideal front ends, RTL |
| logic_setup_slack | at least 0 ns | 0.355 ns | slow and fast Liberty | routed logic top |
| logic_hold_slack | at least 0 ns | 0.058 ns | slow and fast Liberty | routed logic top |
| logic_route_drc | 0 violations | 0 | | routed logic top |

Every figure comes from the `signoff run signoff/vibfa.toml -j 8` inside the
`.ci/run` on a clean clone of commit 5bc7f58 on 2026-12-21, which ended
SIGNOFF OPEN with only crossing_systematic failed, as the pending list has
it. The logic top's routed figures are under Logic below. The corners
are typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -20 C, high resistance
and capacitance), fast_hot (ff, 1.32 V, 85 C, low resistance and capacitance)
and the own corner ff_lowv_hot (ff, 1.08 V, 85 C, low resistance and
capacitance), where the input pairs once ran out of drain voltage.

The wake-up figure is set by VALID, which rises 12 clocks after the reset is
released. The codes themselves are within 1 LSB of their settled value 25 to
30 ns after PD falls, and the fold bias line is within 1.0% of its final value
when VALID rises (0.23 to 0.75% at the three locked corners, 0.997% at
ff_lowv_hot). In power-down the IBIAS pin
rises to 1.316 V at fast_hot and takes 1.85 uA, 1.32 uA of it in the
testbench's own 1 MOhm. The analog part's DVDD draws 0.35 uA in power-down
at fast_hot, and that figure leaves out the logic's leakage.

Active power is the whole macro's, with every supply. The power bench
(`python3 -m vibfa.power`) runs two decks at the same corner and adds their
powers. The analog part converts the fs/8 sine (benches/power.sp) and takes
14.27 mW: 13.84 mW from AVDD, 0.22 mW from its DVDD (the clock buffer and the
comparators' latches), 0.17 mW from the references and 0.05 mW from IBIAS.
The logic top (benches/logic_power.sp) is its routed netlist from `make
logic-netlist`, each cell the kit's transistor subcircuit and each net loaded
by its extracted capacitance to ground. It runs with CAL high, PD released, CLK
at 200 MHz with 50 ps edges, 10 fF on every output and comparator words drawn
anew at each clock with a fixed seed (benches/comparator_words.inc), and its
DVDD power over two clock periods after the encoder has left reset is
0.87 mW. The two decks share only DVDD, so their powers add to 15.14 mW.

The drawn preamp array is signed off by `signoff run
signoff/vibfa_preamp_array.toml`, which ended SIGNOFF PASS in the same
`.ci/run`: no DRC error, an LVS match, and its own bandwidth row on the
extracted netlist. doc/preamp_array_layout.rst describes the layout. Its foot
and supply buses are sized from the drawn metal, because the extraction holds
capacitance only: `make ir-drop`, which `make test` runs, gives the worst
drop along AVSS, along AVDD and from a footer to its tails, at most 0.85,
1.26 and 1.20 mV (fast_hot), against a 2 mV budget.

| row | limit | figure | corners | from |
|---|---|---|---|---|
| preamp_bandwidth | at least 200 MHz | 239.2, 216.4, 279.1 MHz | typical, slow_cold, fast_hot | extracted array |
| area | | 435.0 x 126.1 um | | layout |
| wiring | | 3582 fF | | extracted array |

The rows whose bench or part does not exist yet, and every unmet figure, are
listed with their reasons in `signoff/pending`, which CI prints. The design
review (doc/design_review.rst) gives the mismatch budget, the crossed corners
and the figures behind each fix, and doc/failures.rst the attempts that did not
work.

## Front end

The design choices that the figures above rest on:

| block | choice | reason |
|---|---|---|
| preamp pairs | 160u/0.5u, four fingers, weak inversion | 80 um^2 for matching, the most gain the load drop allows |
| preamp loads | 1.45 kOhm, 173 uA tails | about 0.19 V drop; the lower impedance keeps the drawn outputs above 200 MHz |
| averaging | 2.9 kOhm, twice the load | |
| closure | 12.6 kOhm of rsil, crossed | rsil's temperature coefficient follows the preamps' slope |
| preamp output sources | 40u/1u PMOS, 33 uA on each output, from a 70 uA copy of the preamp reference | a fifth of the load current, so the outputs sit 43 mV higher and the input pairs stay out of triode at ff, 1.08 V, 85 C |
| string | taps 1 and 15 moved 6% of a segment outward | takes out the part of the end-fold error that does not move with the corner |
| folder pairs | 40u/0.5u, weak inversion | 20 um^2, folds close to sine waves |
| folder tails | 15.75u/4u, 21 unit fingers of 0.75u/4u, 157.5 uA from a 450 uA reference of 60 such fingers | large overdrive and area for matching; every tail on the fold line is built from the reference's unit finger, and the reference current settles the line fast |
| folder loads | 450 Ohm rppd of 106 um^2 | a load's mismatch is an offset of the whole fold |
| preamp reference switch | 100u NMOS | a narrower one starved every tail at slow_cold |

At slow_cold the 40 mismatch samples of zero_crossings in the CI run above,
with the drawn array extracted, give a crossing sigma of 0.067 LSB median and
0.083 LSB at the worst crossing (x = 16), from `python3 -m vibfa.measure
crossing-sigma` on that run's sample folders, the step that `make
crossing-sigma` runs after its own sweep. The systematic errors are in the end
folds, where the folds have no neighbours beyond the range (0.09 to 0.18 LSB
at the three locked corners and 0.29 LSB at ff, 1.08 V, 85 C, against the own
0.05 LSB budget).

## Comparator

Each comparator is a StrongARM latch with a NOR set-reset latch, behind two
resistive-load gain stages. The stages take their tails from the fold bias
line, each tail four 0.75u/4u unit fingers of the fold reference, and share
one footer on pdb. From fine signal 8 to the StrongARM's input at its crossing
they give a gain of 11.7 at typical, 15.6 at slow_cold, 8.3 at fast_hot and
7.3 at ff_lowv_hot (noise bench). The block's ports are
`inp inn clk bias pd pdb outp outn avdd dvdd avss`. The clock buffer's first
stage is a NAND with pdb, so the comparators rest in precharge during
power-down.

The figures below come from the schematic on 2026-12-20, through
`signoff sim signoff/vibfa.toml BENCH --corner NAME`, with each input fed
through 800 Ohm. The benches take their common modes from the core's
operating point at x = 32 (noise bench, array extracted), the fine ones for
the fine comparators and the coarse-delay outputs for the coarse ones.

| corner | fine common mode | coarse common mode |
|---|---|---|
| typical | 0.974 V | 1.165 V |
| slow_cold | 0.859 V | 1.046 V |
| fast_hot | 1.096 V | 1.284 V |
| ff_lowv_hot | 0.879 V | 1.048 V |

One run of comparator_offset carries 20 fine and 20 coarse comparators on one
clock buffer, each a separate instance with its own mismatch draw and its own
input pair, and finds every offset by one binary search. signoff takes at
least two samples, so each corner below is `--samples 2 --seed 1`, 40 fine and
40 coarse comparators, with the same draws at every corner. An LSB here is
the slope of fine signal 8 at its crossing in the noise bench (9.97, 12.44,
6.85 and 5.82 mV per LSB). The slope differs from crossing to crossing, and a
shallower crossing turns the same offset into more of an LSB.

| corner | fine sigma | fine worst | coarse sigma | coarse worst |
|---|---|---|---|---|
| typical | 2.70 mV (0.27 LSB) | 7.10 mV (0.71 LSB) | 2.40 mV | 5.30 mV |
| slow_cold | 2.59 mV (0.21 LSB) | 7.32 mV (0.59 LSB) | 2.33 mV | 4.95 mV |
| fast_hot | 3.11 mV (0.45 LSB) | 8.05 mV (1.18 LSB) | 2.77 mV | 6.48 mV |
| ff_lowv_hot | 3.04 mV (0.52 LSB) | 7.84 mV (1.35 LSB) | 2.75 mV | 6.51 mV |

A run of 40 comparators takes about 230 s at typical on one core (530 s at
slow_cold for the draws of seed 10001, whose operating points needed source
stepping). The model takes its comparator sigma from comparator_offset_fine,
the same deck with the 20 fine comparators alone, which it runs with mismatch
seed 1 (`model_mc`): 3.16 mV at typical in the CI run of commit 4d355a0.
It was 2.47 mV before the comparators gave up their power-down pull-downs,
which changed every device's draw, so twenty draws leave the sigma uncertain
by about 16%. With the coarse half gone that run
takes half the time, and its draws are those of the fine half of the full run,
whose offsets it repeats within two 16 uV search steps (both decks with
`--samples 2 --seed 1` at typical on 2026-12-21).

| figure | bench | StrongARM alone | with gain stages |
|---|---|---|---|
| delay with 1 mV in, fine (typical, slow_cold, fast_hot, ff_lowv_hot) | comparator_delay | 0.80, 1.27, 0.64 ns, not run | 0.79, 1.21, 0.66, 0.86 ns |
| delay with 1 mV in, coarse (same corners) | comparator_delay | not run | 0.79, 1.21, 0.67, 0.87 ns |
| input capacitance in evaluation, fine (typical, slow_cold, fast_hot) | comparator_input | 38.7 fF at typical | 35.4, 34.6, 36.7 fF |
| input capacitance in evaluation, coarse (same corners) | comparator_input | not run | 37.9, 36.5, 42.8 fF |
| peak kickback, one input, fine (typical, slow_cold, fast_hot) | comparator_input | 148 mV at typical | 6.3, 3.4, 13.2 mV |
| peak kickback, one input, coarse (same corners) | comparator_input | not run | 6.4, 3.4, 14.4 mV |
| peak kickback, differential, typical | comparator_input | 15.0 mV | 0.004 mV |
| AVDD leakage of 17, power-down, fast_hot | comparator_leakage | 0.14 uA | 0.25 uA |
| power of 17 and the clock buffer, typical | comparator_power | 1.14 mW | 2.11 mW |

The StrongARM-alone column comes from runs before the gain stages were added,
at common modes of 0.92 to 1.075 V set by the supply, and was not rerun.
comparator_regeneration gives 1.18 ns from the CLK pin with 1 mV in and
1.04 ns with 10 mV at typical. The coarse comparators' input capacitance at
fast_hot is above the 40 fF that the first gain stage was sized for.
The clock buffer gives 0.20 ns from the pin to the comparators and 0.11 ns
and 0.09 ns rise and fall times at typical (clock_buffer). All 17 clock
inputs sit on one net in the schematic, so there is no skew to measure yet.

## Logic

The encoder registers the twelve fine and five coarse comparator bits on the
falling edge of CLK and the code on the next one. The fine word gives the fold
parity and the position in the fold (0 to 11). Where the coarse count's parity
disagrees with the fine word, the count is moved up a fold when the position is
below 6 and down a fold otherwise, so a coarse crossing may sit up to just under
6 LSB late or early. The code is 12 times the fold plus the position, clamped to
0..63.

### Offset calibration

rtl/vibfa_calibration.sv trims the offset of each of the 17 comparators through
a 7-bit code in offset binary, where code 64 is zero correction and each code
above it raises the comparator's trip point by one step. The top module
rtl/vibfa_logic.sv holds the calibration and the encoder, and is what d_cosim
runs (benches/logic.inc) and what the stock flow routes. The converter's
benches (convert, sine, ramp, wake and the model's sine) hold CAL high from
time 0, so they convert with zero correction and never calibrate. The
comparators carry no trim DAC or calibration mux yet, because their devices
would slow every converter run beyond what CI can carry (design review, C8),
so a receiver must hold CAL high for now.

| port | direction | function |
|---|---|---|
| CAL | in | high clears every trim to 64 and resets the calibration at once, with no clock; its fall makes a calibration pending |
| CALMODE | out | high while the search runs; it puts both gates of each comparator's first pair on its inp node |
| TRIM[16:0][6:0] | out | channel j's code, fine comparators 0 to 11 and coarse comparators 1 to 5 as channels 12 to 16 |

A calibration runs as soon as PD is low and the wake-up count (two clocks of
synchroniser and 12 clocks) has run. The 17 codes are searched in parallel by
successive approximation, from the MSB. Each trial bit settles for S clocks,
then V comparator words captured on the falling edge vote, and the bit is kept
when most decisions are 1, because with the inputs shorted a 1 means that the
trip point is still below zero. After the last bit CALMODE falls, the
pre-amplifiers settle for W clocks and the encoder, which the calibration holds
in power-down while a calibration is pending or running, is released to run its
own wake-up count.

| parameter | value | reason |
|---|---|---|
| S (SETTLE_CYCLES) | 2 | the first counted decision comes 7.5 ns after the edge that changes a trial code, at least 5 ns after the code arrives, which is several time constants of the gain stages (the whole path from the converter's input to the StrongARM has 159 MHz in the bandwidth bench) |
| V (VOTES) | 23 | with 0.3 mV rms of input-referred comparator noise and a 0.25 mV step, a single decision one step from the threshold is wrong 20% of the time, and a majority of 23 is wrong 7e-4 of the time |
| W (END_CYCLES) | 2 | the first stages leave the shorted input before the encoder counts its first word |

The search takes 7 x (2 + 23) = 175 clocks with CALMODE high, and VALID
rises W + 14 = 16 clocks after CALMODE falls, 191 clocks (955 ns at 200 MS/s)
after CALMODE rose.

The search and the trim codes (237 of the routed logic's 274 registers) take
their clock through a latch-based clock gate (rtl/vibfa_clock_gate.sv, the
kit's sg13g2_lgcp_1 in synthesis). It passes CLK only while a calibration is
pending or running and neither CAL nor PD holds the search in reset, so with
CAL high, in power-down and after a calibration these registers and their part
of the clock tree stand still. The gate takes its enable while CLK is low, so
the gated clock carries only whole high phases. The synchronisers, the encoder
hold and the two progress flags (pending and active) stay on CLK, the flags
because they select zero correction for the trims, whose path to the pins is
half a clock.

| situation | behaviour |
|---|---|
| CAL held high | the converter wakes and converts as before, with every trim at 64, and never calibrates |
| CAL falls | a calibration becomes pending and runs after the next wake-up count with PD low |
| PD alone | the trims and the pending flag are held through any number of power-downs, and the wake-up is unchanged |
| PD rises during the search | the search stops, every trim reads 64 at once, and the calibration runs again after the next release |
| PD rises after CALMODE has fallen | the calibration has finished and its codes are kept |

CAL can fall at any time, so the encoder hold follows a two-flop synchroniser of
CAL's release. When CAL and PD fall together, or CAL falls while the clock is
stopped, the encoder's synchroniser may release one clock before the hold
rises. The encoder then registers one code from its cleared comparator word,
which is 0, and VALID stays low. When CAL falls while the converter runs, VALID
falls three clocks later and the calibration starts eleven clocks after that.

The logic bench (benches/logic/vibfa_logic_tb.sv) runs the real-number model
around the RTL encoder, on an ideal front end whose fine signals cross at the
integer codes and whose coarse signals cross at 12, 24, 36, 48 and 60 LSB. It
sweeps x from -2 to 66 at 0.05, 0.1, 0.5, 0.9 and 0.95 LSB above each code's
lower edge, and expects VALID high and the code clamp(floor(x), 0, 63) two clocks
later. Every wrong code counts as a failure, and a code counts as covered when
it came out right at least once. The sweep runs on the ideal front end, then
with the coarse crossings moved as below, and again after a power-down.

| draw | shifts of coarse crossings 1 to 5 (LSB) |
|---|---|
| 1 | +5 each |
| 2 | -5 each |
| 3 | +5, -5, +5, -5, +5 |
| 4 | -5, +5, -5, +5, -5 |
| 5 | +5.5 each |
| 6 | -5.5 each |
| 7 | +5.5, -5.5, +3, -3, 0 |

The same bench holds PD high from power-up and again while converting, and
checks that CODE and VALID are 0 one picosecond after every clock edge and
after PD rises. VALID must then rise on the 14th falling edge after PD falls
(two in the synchroniser and 12 wake cycles), for releases 1.2 ns and 2.3 ns
after a rising edge.

The same bench then runs the logic top on an ideal front end of its own, whose
comparators, in CALMODE, decide 1 while their trim is below an offset code of
their own, with optional seeded noise. Out of CALMODE the residual offset moves
each crossing at 0.02 LSB a step, so an untrimmed offset at the end of the
range moves codes. The comparators see a trim or CALMODE change 5 ns late, as
a crude stand-in for the DAC and stage settling. The sequences follow the
table above. CAL and PD are high from power-up through the model's sweeps.
With CAL held high the converter wakes twice with no calibration and sweeps
every code. CAL then falls in power-down and the release runs a calibration.
The codes are held through a power-down with the clock stopped, CAL is raised
and released with the clock stopped, and PD cuts three calibrations short in
their first, fourth and last bit. Offsets at both ends of the range, on both
sides of zero, 5 steps from zero and beyond the range must give exactly the
noise-free code, and 7 calibrations with 1.2 steps rms of noise (0.3 mV
against 0.25 mV) must land within one step of it. After each calibration the
bench checks that CALMODE rose on the 14th falling edge of the release, stayed
high for 175 clocks and that VALID rose 16 falling edges after it fell. It also
checks, 1 ps after every clock edge, that CODE and VALID are 0 while CALMODE is
high and while PD is high, and that CAL high leaves every trim at 64 and
CALMODE low. The logic top's code sweeps (with CAL held high and after two
calibrations) read 0.1, 0.5 and 0.9 LSB above each code's lower edge.

The reset test (benches/logic/vibfa_reset_tb.sv) runs the logic top alone,
because the model's comparator word starts at 0. PD and CAL are unknown until
both are asserted at 1 ns, and the comparator bits are unknown until their
first decision after each release. Every bit of CODE, VALID, CALMODE and the
trims is read after every clock edge and every change of PD or CAL, through
five power-downs (power-up included), two of them released while the clock is
stopped and one of them cutting a calibration short, and three calibrations.

| row | limit | figure | from |
|---|---|---|---|
| logic_bench | 0 failures | 0 in 44936 checks, 255 trims | model and RTL logic top on ideal front ends |
| logic_bench_codes | at least 64 codes | 64 | model and RTL logic top on ideal front ends |
| logic_reset | 0 unknown outputs | 0 of 127 bits, in 1667 samples | RTL logic top |

The figures come from `signoff sim signoff/vibfa.toml logic_bench --out
build/lb` and the same for logic_reset, which took 6.8 s and 3.9 s.
`python3 -m vibfa.logic bench` (or `reset`) runs the same benches outside
signoff, in build/logic. The planted fault tests/faults/correction_off_by_one.patch
puts position 6 on the late side of the correction. It gives 12 failures, all
in draws 6 and 7, where a coarse crossing is more than 5 LSB early. The planted fault tests/faults/keep_sense.patch
keeps a trial bit on a majority of 0s, and gives 507 failures.

### Stock flow

The logic top is placed and routed as a block of its own by the kit's stock
OpenROAD-flow-scripts, run where they are installed (`$FLOW_HOME`, platform
ihp-sg13g2). `flow/run.sh` drives them with flow/config.mk, writes everything
under a work folder of its own, and prints the routed design's figures,
OpenSTA's clock-to-output of CODE and VALID among them. Yosys reads the
SystemVerilog through read_slang. `make logic-netlist`, which `make test`
runs beside the array's extraction, routes the logic top (rtl/vibfa_logic.sv
with the calibration, its clock gate and the encoder, constraints in
flow/vibfa_logic.sdc) into build/flow and writes its transistor netlist for
the power bench. The CI bench logic_flow reads that routed design's figures
(`python3 flow/figures.py build/flow vibfa_logic`). `make flow` is another
name for `make logic-netlist`.

The flow times the design at the slow (1.08 V, 125 C) and fast (1.32 V,
-40 C) Liberty corners at once, with a 5% derate early and late, and repairs
both. Each slack below is the worst over both corners after the flow's own
extraction of the routed layout (OpenRCX), recovery and removal included, and
the routing figure is the detailed router's violation count. Signals are
routed on Metal2 and Metal3 only, every cell has a free site either side, and
the detailed router reuses the pin access of the global route. CTS builds the
tree behind the clock gate without delay buffers that would balance it against
the encoder's registers (design failures, "Latency balancing behind the clock
gate").

| figure | limit | logic top |
|---|---|---|
| setup slack | at least 0 ns | 0.355 ns |
| hold slack | at least 0 ns | 0.058 ns |
| routing violations | 0 | 0 |
| standard cells | | 30174 um^2, 274 registers, one clock gate |
| die | | 299.1 x 299.1 um |
| flow's power estimate | | 5320 uW |
| CPU time | | 199 s in the flow's steps |

The figures come from the CI run of commit 5bc7f58, on the routed layout with
extracted wiring. The power estimate is the flow's at the fast corner with
its default switching activity, which knows nothing of the gate's enable, so
the logic's power is taken from the transistors (Results above).

The comparators decide on CLK's rising edge, and their SR latches hold the
word until the next one. The encoder registers the word on the falling edge,
2.5 ns after the decision, and the code on the next falling edge. The input
delays therefore count from the rising edge at the clk pin, and the timer
places the capture 2.5 ns later for setup and 2.5 ns earlier for hold. Each
delay is the clock buffer's rise delay from CLK to the comparators plus the
comparator's own delay into its 40 fF load, both from `signoff sim` of the
schematic at the four analog corners. One pair of bounds serves both Liberty
corners, so each is the extreme over the analog corners, rounded outward.

| bound | delay | corner | clock_buffer | comparator_delay |
|---|---|---|---|---|
| latest (-max) | 1.55 ns | slow_cold, 1 mV in, slowest output edge | 0.300 ns | 1.209 ns |
| earliest (-min) | 0.40 ns | fast_hot, 200 mV in (`--at vid=0.2`), fastest output edge | 0.149 ns | 0.277 ns |

CODE and VALID get a budget for a receiver that registers them on CLK's
rising edge. It may use 1 ns of the 2.5 ns after the falling edge for its
setup time, an early clock and the wire, and needs them held for 0.5 ns after
its edge. PD and CAL are asynchronous, so their paths into the synchronisers, and CAL's
into the registers it clears, are false. The synchronisers' outputs then clear
the other registers, and the flow times recovery and removal on those internal
resets. CALMODE and the trims set the comparators' muxes and DACs, which no
register reads, and the first decision after a change is never counted, so they
only have to arrive before the next rising edge.

## Using it

On a fresh machine of this project's kind:

    make          # fs/8 sine at typical: prints SNDR, writes build/sine_spectrum.png
    make test     # the array layout and its reduced extraction beside the logic top's flow and transistor netlist, pytest, the array buses' IR drop, then signoff run on every configuration in signoff/

`signoff` is a tool the project needs; it is installed on the machine and is
not part of this repository. The last line of `signoff run` gives the verdict,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on the pending list. `make test` starts the converter's run with
`-j $(nproc)` and the preamp array's run beside it with `-j 2`, and prints
each one's log when it has finished, the converter's first.

Design runs outside CI:

| target | what it runs |
|---|---|
| `make crossings-corners` | the nominal crossing sweep at the three corners |
| `make crossing-sigma` | 40 mismatch samples of the crossing sweep at slow_cold, and each crossing's sigma (median and worst) |
| `make ir-drop` | the array's foot and supply buses from the drawn metal: the worst drop and current density at the four corners (also run by `make test`) |
| `make crossed-corners` | each block's shortest bench, and convert, at the crossed corners of benches/blocks/crossed.toml |
| `make ramp-mismatch` | the converter ramp at typical over 10 fixed mismatch draws, comparators included |
| `make overrange` | DC inputs out to 1.5 times full scale at the four corners, for the over-range codes |
| `make duty-cycle` | the convert bench at slow_cold with the clock high for 40% and 60% of the period |
| `make timing-diagram` | the datasheet's power-up timing, from the RTL logic top in Icarus |
| `make flow` | the logic top through the stock OpenROAD flow, into build/flow, and its transistor netlist (also `make logic-netlist`, which `make test` runs) |
| `make sndr-frequency` | the model's SNDR at 14 input frequencies and the transistor sine at 7, 17 and 59 of 128 bins, typical |
| `make datasheet-plots` | the datasheet's curves in doc/datasheet from build/signoff/vibfa and the table of `make sndr-frequency` |
| `signoff sim signoff/vibfa.toml BENCH --corner NAME` | a design bench of benches/blocks (bandwidth, noise, skew, crossing delay, front-end wake-up, comparator and clock buffer benches) |

## Run times

The last `.ci/run`, of commit 5bc7f58 on a clean clone with nothing beside it
and an empty HOME, took 11 min 49 s of wall time and 58.9 core-minutes of user
time on eight cores. The machine ran the same decks about twice as fast as in
earlier runs: the ramp took 337 to 367 s a corner, where the run of commit
5992357 (20 min 37 s and 119.4 core-minutes) took 807 to 809 s, and the runs
of 6420c11 and a6c9b25, with the same decks as each other, took 127.4 and
138.0 core-minutes. The machine's own speed therefore moves the totals by more
than any change of the decks. The logic top's transistor run is new in this
run (the power bench took 262 s, 36 s of it the analog deck), and so is its
flow in the build, while logic_flow no longer routes the encoder (182 s in the
run of 6420c11). Building the array's extraction beside the logic's flow took
2 min 15 s of wall time and 3.5 core-minutes of user time on 2026-12-21 (`make
-j 3 rtl extracted logic-netlist` on a clean clone of commit 5bc7f58).
doc/failures.rst (CI time, shorter decks and shared model runs) gives what
changed before. Inside the run of 5bc7f58, with eight benches at a time, each
bench took the time below (one run a corner, from its run folder's files).

| bench | time |
|---|---|
| ramp | 337 to 367 s a corner |
| power | 262 s: 36 s the analog deck and 225 s the logic top on transistors |
| model_fs8 | 232 s, most of it the transistor sine |
| sine | 228 s |
| convert | 96 to 100 s a corner |
| wake | 70 to 91 s a corner |
| model_mc | 73 s, with the 20-comparator offset run beside the mismatch sweeps |
| model_hf | 20 to 31 s a corner |
| pd | 6 s |
| crossings | 3 to 5 s a run, 40 samples and 4 nominal |
| logic_bench, logic_reset, logic_flow | 2 s, 1 s and 1 s |
| model_static | under 1 s, on the block runs that the other model benches had made |

The spec check took 510 s and the four planted faults 26 s. The preamp
array's own sign-off ran beside it on two jobs (its spec check 29 s).

## Pins

The pins, the operating conditions and the timing are in doc/datasheet.rst.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one block a file, hand-written SPICE subcircuits; vibfa_frontend wires the signal path up to the comparators, vibfa_core adds the comparators and the clock buffer |
| rtl/ | the encoder, the offset calibration with its clock gate, and the logic top that holds both, in SystemVerilog |
| model/ | the real-number model of the converter and its testbench (doc/model.rst) |
| flow/ | the logic top's stock-flow script, its flow settings and constraints, and the script that reads the routed design's figures |
| benches/ | ngspice decks of the specification's benches and their post scripts; logic/ holds the encoder's Icarus testbenches; blocks/ holds the design benches (bandwidth, noise, skew, crossing delay, front-end wake-up, comparator, clock buffer), which no row uses and `signoff sim` runs at any corner, and crossed.toml, the crossed corners |
| vibfa/ | the measurement package (codes, spectra, histograms, crossings, wake-up), the IR drop of the array's buses from its GDS, the reduction of the array's extracted netlist, the routed logic's transistor netlist, the model's, the power bench's and the logic benches' runners |
| tests/ | pytest tests; cases/ holds the inputs we write (most of them by tests/cases/generate.py), faults/ the planted faults |
| layout/ | the KLayout script that draws the preamp array (`make layout`; `make extracted` adds the reduced netlist that the converter simulates) |
| signoff/ | vibfa.toml, the preamp array's own configuration, the locked limits and the pending list |
| doc/ | the datasheet and its curves, the model, the design review, design failures, the preamp array's layout |

The block table of the plan is followed, with two differences in ports. Tap 0
of the ladder is VREFN itself, so the ladder has no tap0 port, and the
interpolation ring has no separate folder ports, because the folders drive
ring nodes 0, 4 and 8 of each side directly. The ladder also has an AVSS port
for the substrate terminal of its resistors.

## Tools

ngspice 45 with the kit's OSDI models, Icarus Verilog 13 (the encoder runs
inside ngspice through d_cosim), Yosys with read_slang, OpenROAD and
OpenROAD-flow-scripts (under `$FLOW_HOME`), Python 3.11 with NumPy,
pytest and matplotlib, KLayout 0.30 with the kit's PCells, Magic and Netgen (which `signoff` uses for the array's extraction and LVS), and `signoff`. The
kit is IHP SG13G2 under `$PDK_ROOT`.
