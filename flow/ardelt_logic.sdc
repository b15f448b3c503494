current_design ardelt_logic

# CLOCK
set clk_period 7812.5
create_clock -name ckl -period $clk_period [get_ports ckl]

# PORT BUDGETS
# d settles 2.5 us before each ckl rising edge, so it may arrive 0.68 of the period after the edge; rst, cal, gcal,
# gsel, gain_ok, ready and code must settle within the PH2 half of the period that follows their edge, so an output
# delay of 0.5 of the period; both minimums are 0, since no port is known to change later than the edge itself.
set input_max_fraction 0.68
set output_max_fraction 0.5

set_input_delay -clock ckl -max [expr {$input_max_fraction * $clk_period}] [get_ports d]
set_input_delay -clock ckl -min 0 [get_ports d]
set_input_delay -clock ckl 0 [get_ports bias_ok]
set_output_delay -clock ckl -max [expr {$output_max_fraction * $clk_period}] [all_outputs]
set_output_delay -clock ckl -min 0 [all_outputs]

# bias_ok is asynchronous and only resets the synchroniser, so it keeps a loose bound of a tenth of the period on
# recovery and no removal check.
set_max_delay -ignore_clock_latency [expr {0.1 * $clk_period}] -from [get_ports bias_ok]
set_false_path -hold -from [get_ports bias_ok]

# DRIVERS AND LOADS
# The inputs come from gates of W 0.5/1 um in the analog blocks, about an sg13g2_inv_1; rst, cal, gcal and gsel
# drive one sg13g2_buf_1 (2.1 fF) and its wire, and the other outputs are given the same load.
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [all_inputs]
set_load 0.005 [all_outputs]
set_max_fanout 8 [current_design]

# DERATES
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay
