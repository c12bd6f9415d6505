current_design decoder

set period 62.5
set port_budget [expr {0.2 * $period}]

create_clock -name clk_amp -period $period [get_ports clk_amp]

# propagated once the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# inputs, rst_n released in step with clk_amp
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_input_delay -clock clk_amp -max $port_budget [get_ports {code[*] rst_n}]
set_input_delay -clock clk_amp -min 0 [get_ports {code[*] rst_n}]

# each enable drives the registers of cell k on both sides and the wire across the array. Those
# registers sample on the lo phase lines, unrelated to clk_amp, so the output budget only bounds settling.
set_load 0.02 [all_outputs]
set_output_delay -clock clk_amp -max $port_budget [all_outputs]
set_output_delay -clock clk_amp -min 0 [all_outputs]

# derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05
