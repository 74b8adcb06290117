# Constraints of sar_cal

current_design sar_cal

set period 50.0
set io_delay 10.0

# Clock at 20 MHz
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# Drive the inputs and load the outputs as the kit buffers at the boundary do
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Ports
set inputs [delete_from_list [all_inputs] [get_ports {clk cmp}]]
set_input_delay $io_delay -clock clk $inputs
set_output_delay $io_delay -clock clk [all_outputs]

# The comparator decides a few ns after the falling edge that fires strobe
set_input_delay 5.0 -clock clk -clock_fall [get_ports cmp]

# Derate of 5 % on cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05
