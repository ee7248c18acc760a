# menca_seq at 50 MHz
current_design menca_seq

create_clock -name clk -period 20.0 [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# bench drive and switch loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.2 [all_outputs]

# pd and gain are asynchronous. Each passes its own two-flop synchroniser, and while the
# release is synchronised every other register loads its reset value, so no path from them is timed.
set_input_delay 0 -clock clk [get_ports {pd gain[*]}]
set_false_path -from [get_ports {pd gain[*]}]

# Every output drives switches whose phases keep 20 ns gaps, so each must settle within 5 ns
# of the clock edge.
set_output_delay -max 15.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
