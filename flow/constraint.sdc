current_design window_counter

# clk runs at 0.5 to 2 MHz: timed at 2 MHz
set period 500
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 1 [get_clocks clk]

# win and spike are asynchronous and enter two-flop synchronisers; rst_n asserts
# asynchronously and is released through its own synchroniser
set_false_path -from [get_ports {win spike rst_n}]

# n_on and n_off are held static by the host; outputs go to a host on the same clock
set_input_delay [expr 0.2 * $period] -clock clk [get_ports {n_on[*] n_off[*]}]
set_output_delay [expr 0.2 * $period] -clock clk [all_outputs]

# 5% on-chip variation on every cell and net, at both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05
