# CLOCK
set word_period 9.697
set derate 0.05

create_clock -name clk -period $word_period [get_ports clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# The flow reads this file again once the tree is built. From then on the tree's own latency and skew
# count, and the setup uncertainty keeps only the word clock's jitter (0.1 ns) without the skew allowance.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
    set_clock_uncertainty -setup 0.10 [get_clocks clk]
} else {
    set_clock_transition 0.15 [get_clocks clk]
    set_clock_uncertainty -setup 0.25 [get_clocks clk]
}

set_timing_derate -early [expr {1.0 - $derate}]
set_timing_derate -late [expr {1.0 + $derate}]

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]

set analog_controls [get_ports {preset cal force_en[*] force_val[*] code_ep[*] code_en[*] code_op[*] code_on[*]}]
set bus_outputs [get_ports {bus_rdata[*] link_ready}]
set_load 0.010 $analog_controls
set_load 0.020 $bus_outputs

# WORD FROM THE DESERIALISER
# The word register in the slice is clocked by word_clk where it enters this block, ahead of the tree,
# so its clock-to-output delay counts from the clock port and the tree's latency is a hold hazard.
set_input_delay -clock clk -max 2.5 [get_ports {word[*]}]
set_input_delay -clock clk -min 0.1 [get_ports {word[*]}]

# REGISTER BUS
set bus_inputs [get_ports {bus_write bus_addr[*] bus_wdata[*]}]
set_input_delay -clock clk -max [expr {0.4 * $word_period}] $bus_inputs
set_input_delay -clock clk -min 0.1 $bus_inputs
set_output_delay -clock clk -max [expr {0.4 * $word_period}] $bus_outputs
set_output_delay -clock clk -min 0.0 $bus_outputs

# CONTROLS TO THE SLICE
set_output_delay -clock clk -max 2.0 $analog_controls
set_output_delay -clock clk -min 0.0 $analog_controls

# ASYNCHRONOUS INPUTS
# ck_present comes from the clock detector with no relation to clk and loads only the first stage of
# clock_sync, which is there to resolve it.
set_false_path -from [get_ports ck_present]

# rst_n loads only the clear pins of reset_sync. Assertion is asynchronous by design, and on release only
# the first stage (data tied high) can go metastable while the second still loads a low, so the released
# reset_n reaches every other register from reset_sync's output and is timed as a clocked path.
set_false_path -from [get_ports rst_n]
