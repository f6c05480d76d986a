current_design sar_control

set clk_period 10000.0
set setup_uncertainty 0.5
set hold_uncertainty 0.1
set io_max 2000.0
set io_min 0.0

create_clock -name clk -period $clk_period [get_ports clk]
# Hold is checked on one edge, so jitter drops out and only skew variation is left.
set_clock_uncertainty -setup $setup_uncertainty [get_clocks clk]
set_clock_uncertainty -hold $hold_uncertainty [get_clocks clk]
set_clock_transition 0.5 [get_clocks clk]
if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  set_propagated_clock [all_clocks]
}

# INPUTS
# dec leaves the latch after the falling edge that fires it.
set_input_delay -max $io_max -clock clk [get_ports {rst_n core_ok}]
set_input_delay -min $io_min -clock clk [get_ports {rst_n core_ok}]
set_input_delay -max $io_max -clock clk -clock_fall [get_ports dec]
set_input_delay -min $io_min -clock clk -clock_fall [get_ports dec]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]

# OUTPUTS
set_output_delay -max $io_max -clock clk [all_outputs]
set_output_delay -min $io_min -clock clk [all_outputs]
set_load 0.01 [all_outputs]

# ON-CHIP VARIATION
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05
