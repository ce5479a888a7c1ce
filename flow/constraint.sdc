source /opt/signoff/sdc.tcl

# CLOCK
create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATES
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# PORT DRIVE AND LOAD
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# PORT BUDGETS
# Delays count from the mean clock arrival at the registers, which needs the built tree.
# Before CTS this is the ideal clock, and the flow sources this file again after CTS.
set outside [at_mean_arrival clk]
set inputs [all_inputs -no_clocks]
set_input_delay {*}$outside -max 2.0 $inputs
set_input_delay {*}$outside -min 0.1 $inputs
set_output_delay {*}$outside -max 2.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# ASYNCHRONOUS INPUTS
# hit and pd go through two-flop synchronisers and rst_n clears the registers at any time.
# They keep a 10 ns bound on the wire, which also holds pd's gate on cal_done, and lose
# their hold and removal checks. cal_req is synchronous and keeps the budgets above.
set asynchronous [get_ports {hit pd rst_n}]
set_max_delay 10 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous
