# VIBFA encoder constraints, read by the stock flow at its slow and fast corners
current_design vibfa_encoder

# Clock
create_clock -name clk -period 5.0 [get_ports clk]
set_input_transition 0.1 [get_ports clk]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port drive and load
# The comparators' NOR latches have no Liberty view, so a small buffer stands
# in for them. The load is a receiving register's gate and its wire.
set comparator_words [get_ports {fine[*] coarse[*]}]
set outputs [get_ports {code[*] valid}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [concat $comparator_words [get_ports pd]]
set_load 0.01 $outputs

# Comparator words
# The comparators decide on the rising edge of CLK, so the delays count from
# that edge at the clk pin, which the encoder's tree shares with the analog
# clock buffer. The registers capture on the falling edge, which the timer
# then places 2.5 ns after the launch for setup and 2.5 ns before it for hold,
# the true relation because the SR latches hold each word until the next
# rising edge. Each delay is the clock buffer's rise delay (CLK to clkc,
# clock_buffer bench) plus the comparator's delay from clkc into its 40 fF
# output load (comparator_delay bench), from signoff sim of the schematic:
#   latest:   slow_cold, 1 mV in, slowest output edge: 0.300 + 1.209 = 1.508 ns
#             (typical 0.990, fast_hot 0.810, ff_lowv_hot 1.061 ns)
#   earliest: fast_hot, 200 mV in (--at vid=0.2), fastest output edge:
#             0.149 + 0.277 = 0.426 ns (typical 0.546, ff_lowv_hot 0.572 ns)
# One set of delays serves both Liberty corners, so each bound is the extreme
# over the analog corners, rounded outward.
set_input_delay -clock clk -max 1.55 $comparator_words
set_input_delay -clock clk -min 0.40 $comparator_words

# Power-down
# PD is asynchronous and reaches only the clear of the two-flop synchroniser,
# so its paths are false. The synchroniser's output then clears the other
# registers, and the timer checks recovery and removal on that internal reset.
set_input_delay -clock clk 0 [get_ports pd]
set_false_path -from [get_ports pd]

# Code and valid
# They leave registers on the falling edge and are read by a register on the
# rising edge, 2.5 ns later. A receiver on CLK needs up to 1 ns of that for its
# setup time, its clock arriving early and the wire (max). Its hold time and its
# clock arriving late take up to 0.5 ns after the edge (min).
set_output_delay -clock clk -max 1.0 $outputs
set_output_delay -clock clk -min -0.5 $outputs
