# CLOCK
create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# PORTS
set inputs [get_ports {rst_n in pd}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk rst_n in pd}]
set_load 0.01 [get_ports rch]
# The slow library allows slews of nearly 10 ns, so the typical library's 1.5 ns is set for every corner
set_max_transition 1.5 [current_design]

# The budgets count from the mean clock arrival at the registers, which
# at_mean_arrival gives as a reference pin once the tree is built. Half the
# period is left outside for the inputs, and rch must leave within 20 ns.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 50 $inputs
set_input_delay {*}$outside -min 0 $inputs
set_output_delay {*}$outside -max 80 [get_ports rch]
set_output_delay {*}$outside -min 0 [get_ports rch]

# rst_n, in and pd are asynchronous to clk. Each reaches a two-stage
# synchroniser or an asynchronous reset or set, so the early check is dropped
# and only the late budget above bounds the path.
set_false_path -hold -from $inputs

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05
