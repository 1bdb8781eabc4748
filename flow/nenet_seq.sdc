# nenet_seq, 32 MHz

source /opt/signoff/sdc.tcl

# Clock
create_clock -name clk -period 31.25 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set inputs [get_ports {rst_n enable}]
set outputs [get_ports {bias_on fast_charge ready}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports {clk rst_n enable}]
set_load 0.01 $outputs

# Port budgets
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 2.0 $inputs
set_input_delay {*}$outside -min 0.1 $inputs
set_output_delay {*}$outside -max 2.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# enable and rst_n are asynchronous to clk (enable feeds the synchroniser and
# the clock gate). Their wires keep a bound of a third of the period,
# independent of the tree.
set_max_delay -ignore_clock_latency -from $inputs 10.0

# No hold or removal check on the asynchronous inputs
set_false_path -hold -from $inputs
