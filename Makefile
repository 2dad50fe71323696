# VIBFA build and checks
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIG := signoff/vibfa.toml
# The converter's run comes first, because it is the longest, on every core. The
# array's own run goes beside it on two, since it is mostly serial.
RUN_CONFIGS := $(CONFIG) $(filter-out $(CONFIG) %.limits.toml,$(CONFIGS))
COSIM := build/rtl/vibfa_encoder_cosim.vvp
LOGIC_COSIM := build/rtl/vibfa_logic_cosim.vvp
LOGIC_RTL := rtl/vibfa_logic.sv rtl/vibfa_calibration.sv rtl/vibfa_clock_gate.sv rtl/vibfa_encoder.sv

.PHONY: all rtl layout extracted ir-drop logic-netlist sine test crossings-corners crossing-sigma crossed-corners ramp-mismatch overrange duty-cycle timing-diagram sndr-frequency flow datasheet-plots clean

all: sine

rtl: $(COSIM) $(LOGIC_COSIM)

# the kit's PCells load from its KLayout path
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/vibfa_preamp_array.py

# The converter simulates the drawn array from Magic's extraction, reduced by
# vibfa.netlist (fingers as m copies, floating metal removed), which keeps its
# benches as fast as with the schematic.
extracted: layout
	$(SIGNOFF) extract signoff/vibfa_preamp_array.toml
	$(PYTHON) -m vibfa.netlist build/extracted/vibfa_preamp_array.spice build/merged/vibfa_preamp_array.spice

# IR drop and current density of the array's foot and supply buses, from the
# drawn metal and each corner's tail current
IR_DROP := $(PYTHON) -m vibfa.buses build/gds/vibfa_preamp_array.gds build/gds/vibfa_preamp_array.buses.json \
  typical slow_cold fast_hot ff_lowv_hot
ir-drop: layout
	$(IR_DROP)

# The wrapper comes first, so the encoder takes its timescale.
$(COSIM): benches/cosim/vibfa_encoder_cosim.sv rtl/vibfa_encoder.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -s vibfa_encoder_cosim -o $@ $^

$(LOGIC_COSIM): benches/cosim/vibfa_logic_cosim.sv $(LOGIC_RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -s vibfa_logic_cosim -o $@ $^

# fs/8 sine at typical: SNDR and its spectrum
sine: rtl extracted
	$(SIGNOFF) sim $(CONFIG) sine --corner typical --out build/sine
	$(PYTHON) -m vibfa.plot build/sine/spec/sine/typical/spectrum.txt build/sine_spectrum.png
	@echo "spectrum: build/sine_spectrum.png"

# The extraction and the logic's flow run side by side.
test:
	$(MAKE) -j 3 rtl extracted logic-netlist
	$(PYTHON) -m pytest -q tests
	$(IR_DROP)
	@echo "--- signoff/pending"; cat signoff/pending
	@mkdir -p build; runs=""; status=0; \
	for config in $(RUN_CONFIGS); do \
	  name=$$(basename $$config .toml); jobs=2; \
	  [ $$config = $(CONFIG) ] && jobs=$$(nproc); \
	  $(SIGNOFF) run $$config -j $$jobs > build/$$name.signoff.log 2>&1 & \
	  runs="$$runs $$name:$$!"; \
	done; \
	for run in $$runs; do \
	  wait $${run#*:} || status=1; \
	  echo "--- signoff run signoff/$${run%%:*}.toml"; cat build/$${run%%:*}.signoff.log; \
	done; \
	exit $$status

# Nominal crossings at the three corners, for the design review's systematic errors
# The own row crossing_systematic is missed, so signoff sim exits non-zero;
# every corner runs all the same, and the target fails at the end.
crossings-corners: extracted
	status=0; for corner in typical slow_cold fast_hot; do \
	  $(SIGNOFF) sim $(CONFIG) crossings --corner $$corner --samples 0 --out build/crossings-$$corner || status=1; \
	done; exit $$status

# Per-crossing sigma of the fine zero crossings over the zero_crossings row's
# mismatch samples at slow_cold: the median and the worst over the 65 crossings.
# signoff sim exits non-zero here because the own row crossing_systematic is
# missed at slow_cold, so its status is not taken. The sigma step reads every
# sample's record instead, and fails on one that is missing or cut short.
CROSSING_SAMPLES ?= 40
crossing-sigma: extracted
	-$(SIGNOFF) sim $(CONFIG) crossings --corner slow_cold --samples $(CROSSING_SAMPLES) -j 2 --out build/crossing-sigma
	$(PYTHON) -m vibfa.measure crossing-sigma build/crossing-sigma/spec/crossings slow_cold $(CROSSING_SAMPLES)

# Converter ramp at typical over 10 fixed mismatch draws, comparators included,
# for the comparators' share of each code transition
ramp-mismatch: rtl extracted
	$(SIGNOFF) sim $(CONFIG) ramp --corner typical --samples 10 --seed 3 -j 2 --out build/ramp-mismatch

# Codes for DC inputs out to 1.5 times full scale, at every corner, for the
# datasheet's over-range behaviour
overrange: rtl extracted
	$(SIGNOFF) sim $(CONFIG) overrange --corner typical,slow_cold,fast_hot,ff_lowv_hot -j 2 --out build/overrange

# The convert bench at slow_cold with the clock high for 40% and 60% of the
# period, for the datasheet's duty-cycle range
duty-cycle: rtl extracted
	$(SIGNOFF) sim $(CONFIG) convert --corner slow_cold --at clock_high=1.95n,2.95n -j 2 --out build/duty-cycle

# Each block's shortest bench at the crossed corners, once, outside CI
CROSSED := ff_lowv_hot,ss_bcs_cold,ss_bcs_hot,ff_wcs_cold,ff_wcs_hot
crossed-corners: rtl extracted
	status=0; for bench in crossings comparator_delay clock_buffer pd convert; do \
	  $(SIGNOFF) sim benches/blocks/crossed.toml $$bench --corner $(CROSSED) --samples 0 -j 2 --out build/crossed-$$bench || status=1; \
	done; exit $$status

# Model SNDR across input frequency at typical, with transistor sines at 7, 17
# and 59 of 128 bins; writes sndr_frequency.txt in the run folder
sndr-frequency: rtl extracted
	$(SIGNOFF) sim $(CONFIG) model_frequency --corner typical --out build/sndr-frequency

# The logic top through the stock OpenROAD flow in $(FLOW_HOME), routed in
# build/flow, and on the kit's transistor cells with its extracted net
# capacitance, for the power bench
flow: logic-netlist
ROUTED := build/flow/results/ihp-sg13g2/vibfa_logic/base
LOGIC_NETLIST := build/logic/vibfa_logic.spice
CELL_NETLIST := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
logic-netlist: $(LOGIC_NETLIST)
$(LOGIC_NETLIST): $(LOGIC_RTL) flow/run.sh flow/config.mk flow/vibfa_logic.sdc flow/make_tracks.tcl flow/fastroute.tcl vibfa/routed.py
	bash flow/run.sh build/flow
	$(PYTHON) -m vibfa.routed $(ROUTED)/6_final.v $(ROUTED)/6_final.spef $(CELL_NETLIST) $@ \
	  clk pd cal fine coarse code valid calmode trim

# The datasheet's power-up timing from the RTL logic top in Icarus
timing-diagram:
	mkdir -p build/timing
	iverilog -g2012 -s vibfa_powerup_tb -o build/timing/powerup.vvp benches/logic/vibfa_powerup_tb.sv $(LOGIC_RTL)
	vvp -n build/timing/powerup.vvp > build/timing/powerup.log
	$(PYTHON) -m vibfa.plot timing build/timing/powerup.log doc/datasheet/powerup.png

# The datasheet's curves from the last signoff run, and the SNDR table of
# make sndr-frequency, since no row runs that bench
datasheet-plots:
	$(PYTHON) -m vibfa.plot datasheet build/signoff/vibfa doc/datasheet \
	  build/sndr-frequency/spec/model_frequency/typical/sndr_frequency.txt

clean:
	rm -rf build
