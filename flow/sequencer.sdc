# Sequencer constraints, for the flow and for the one-corner timing after it

source /opt/signoff/sdc.tcl

set clk_period 500
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# Drivers and loads
# Each output drives one level-shifter input (an inverter and a 3/0.45 um
# sg13_hv gate, about 6 fF) and the wire into the analog block.
set inputs [get_ports {clk rst_n en track hold_cycles[*]}]
set outputs [get_ports {pwr_on sample hold valid}]
set asynchronous [get_ports {en rst_n track hold_cycles[*]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.010 $outputs

# Port budgets
# The level shifters and the break-before-make stage behind the outputs take
# a few ns at slow, and 10 ns of the cycle is left to them.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 2.0 $asynchronous
set_input_delay {*}$outside -min 0.0 $asynchronous
set_output_delay {*}$outside -max 10.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# Asynchronous inputs
# en and rst_n change at any time against clk. en is caught by the two-flop
# synchroniser, and rst_n is released while the gated clock is stopped, so
# neither has a hold check to meet. track and hold_cycles are static while en
# is high, but nothing ties their changes to clk either. Each is loaded into
# the count alone, at one edge, so a change on that edge only tears the count
# and no hold check would protect anything. Their setup and recovery checks
# become a 20 ns bound, which keeps the skew across their loads small.
set_max_delay 20.0 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous
