# Sequencer timing
current_design sequencer

# Clock at 12.5 MHz, twice the fastest code 11 clock (6 MHz)
create_clock -name clk -period 80 [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Derate cells and nets by 5%, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load the ports
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.015 [all_outputs]

# fire settles within 25 ns of the rising edge and holds until the next one
set_input_delay -clock clk -max 25 [get_ports fire]
set_input_delay -clock clk -min 1 [get_ports fire]

# Selects settle before the next rising edge, 20 ns ahead of it
set_output_delay -clock clk -max 20 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# Reset release and floor are asynchronous to clk. They keep a half-period bound and no hold check.
set_input_delay -clock clk 0 [get_ports {rst_n floor[*]}]
set_max_delay 40 -from [get_ports {rst_n floor[*]}]
set_false_path -hold -from [get_ports {rst_n floor[*]}]
