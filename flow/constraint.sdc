# abide_hold_sequencer constraints
create_clock -name clk -period 10000 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Electrical limits
set_max_fanout 8 [current_design]

# Ports
# start and rst_n go to two-flop synchronisers, so they may change at any phase, but we still
# budget them as if launched by the PMU on this clock to keep the wire to the first stage short.
# ready is captured by the PMU, and en, track and hold go to the sampler's gate drivers (about
# 10 fF with the wire). The outside gets 30% of the period and no hold credit, counted from the
# mean clock arrival at our registers.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set inputs [get_ports {start rst_n}]
set_input_delay {*}$outside -max 3000 $inputs
set_input_delay {*}$outside -min 0 $inputs
set_output_delay {*}$outside -max 3000 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]
