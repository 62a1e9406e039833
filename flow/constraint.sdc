current_design cal_fsm

# CLOCK
# lo_div8 reaches about 125 MHz at the DCO's top code at ff_hot, so 7 ns leaves margin.
set period 7.0
create_clock -name lo_div8 -period $period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks lo_div8]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks lo_div8]
}

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ASYNCHRONOUS INPUTS
# rst_n and ref_32k each enter a two-flop synchroniser, and wake only passes the cal_done gate.
set_false_path -from [get_ports {rst_n ref_32k wake}]
set_input_transition 0.5 [get_ports {rst_n ref_32k wake}]

# OUTPUTS TO THE ANALOG BLOCKS
set_output_delay [expr {0.2 * $period}] -clock lo_div8 [get_ports {coarse[*] fine[*] div_en settle cal_done cal_error}]
set_false_path -to [get_ports wake_out]
set_load 0.02 [all_outputs]
