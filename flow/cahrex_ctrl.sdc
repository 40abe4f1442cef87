current_design cahrex_ctrl

set clk_period 50.0

# clock
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# strobe is clk gated by run_q and leaves to clock the comparator. It is a generated clock on its port,
# so it is timed as a clock and not as data from clk.
create_generated_clock -name strobe -source [get_ports clk] -combinational [get_ports strobe]

# port drive and load
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]

# decision from the comparator
# dec changes a few ns after the strobe and is taken at the next rising edge, so it may use half the slot.
set_input_delay -max 25.0 -clock clk [get_ports dec]
set_input_delay -min 2.0 -clock clk [get_ports dec]

# asynchronous reset
# RST_N only enters the two-stage synchroniser, so it keeps a bound of one slot and no hold check.
set_max_delay $clk_period -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# outputs to the pump drivers
# Phases and code must settle within the first fifth of the slot, ahead of the comparator's decision.
set outputs [get_ports {arm[*] shr[*] rst[*] code[*] pre_n}]
set_output_delay -max [expr {0.8 * $clk_period}] -clock clk $outputs
set_output_delay -min 0.0 -clock clk $outputs

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
