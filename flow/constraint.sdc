# March C- controller beside the passram macro, 125 MHz
current_design march_c

set clock_period 8.0
create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# Drivers, loads and derates
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port budgets
# q is valid 5.0 ns after the macro's clock edge (its read access limit) and changes
# no earlier than 0.2 ns after it. The macro is given 1.0 ns of setup and 0.1 ns of
# hold on CE, WE, A and D. Other ports leave 20% of the period to the logic outside.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set macro_inputs [get_ports {ce we a[*] d[*]}]
set status_outputs [get_ports {busy done fail fail_addr[*] fail_bits[*]}]
set control_inputs [get_ports {rst start}]

set_input_delay {*}$outside -max 5.0 [get_ports {q[*]}]
set_input_delay {*}$outside -min 0.2 [get_ports {q[*]}]
set_input_delay {*}$outside -max [expr {0.2 * $clock_period}] $control_inputs
set_input_delay {*}$outside -min 0.0 $control_inputs

set_output_delay {*}$outside -max 1.0 $macro_inputs
set_output_delay {*}$outside -min -0.1 $macro_inputs
set_output_delay {*}$outside -max [expr {0.2 * $clock_period}] $status_outputs
set_output_delay {*}$outside -min 0.0 $status_outputs
