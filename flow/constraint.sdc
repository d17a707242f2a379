# self-test logic, 50 MHz bench clock
source /opt/signoff/sdc.tcl

current_design selftest

create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# on-chip variation
# Without type flags a derate covers cell and net delays and leaves the checks alone.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# tester ports
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 4.0 [get_ports shift]
set_input_delay {*}$outside -min 0.5 [get_ports shift]
set_output_delay {*}$outside -max 4.0 [get_ports {kick busy done pass sdo}]
set_output_delay {*}$outside -min 0.0 [get_ports {kick busy done pass sdo}]

# TEST and the returned sense are asynchronous and enter two-flop synchronisers, and rst_n only
# reaches the reset synchroniser. We bound each to one period and drop the hold check.
set_max_delay 20.0 -ignore_clock_latency -from [get_ports {start trig_sense rst_n}]
set_false_path -hold -from [get_ports {start trig_sense rst_n}]
