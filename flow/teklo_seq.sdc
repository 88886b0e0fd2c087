# TEKLO sequencer constraints

current_design teklo_seq

# Clock
set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derate every cell and net by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load as inside the chip
set inputs [get_ports {clk rst_n pd osc_ok}]
set outputs [get_ports {bias_en ready timeout}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.010 $outputs
set_max_fanout 8 [current_design]
set_max_transition 1.0 [current_design]

# Registered outputs to the chip's clk domain
set_output_delay -clock clk -max [expr {0.4 * $clk_period}] [get_ports {ready timeout}]
set_output_delay -clock clk -min 0.0 [get_ports {ready timeout}]

# Asynchronous inputs
# rst_n and pd clear every flop and drive bias_en without the clock, and osc_ok
# comes from the comparator, so each enters a two-flop synchroniser. Their paths
# are bounded rather than timed against clk, and have no hold check.
set async_inputs [get_ports {rst_n pd osc_ok}]
set_max_delay 3.0 -ignore_clock_latency -from $async_inputs -to [all_registers -edge_triggered]
set_max_delay 3.0 -from [get_ports {rst_n pd}] -to [get_ports bias_en]
set_false_path -hold -from $async_inputs
