current_design ludpulse_seq

# CLOCK
set clk_period 26.455
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT ELECTRICAL
set inputs [get_ports {rst_n sleep data}]
set outputs [get_ports {pd prebias tx_en ready}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.02 $outputs

# PORT DELAYS
# sleep to tx_en is a real combinational path and stays timed, with 30% of the period at each side.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max [expr {0.3 * $clk_period}] $inputs
set_input_delay {*}$outside -min 0.5 $inputs
set_output_delay {*}$outside -max [expr {0.3 * $clk_period}] $outputs
set_output_delay {*}$outside -min 0.0 $outputs
