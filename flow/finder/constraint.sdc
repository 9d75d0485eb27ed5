# CLOCK
set clk_period 250.0
create_clock -name clk_ref -period $clk_period [get_ports clk_ref]
set_clock_uncertainty -setup 0.2 [get_clocks clk_ref]
set_clock_uncertainty -hold 0.05 [get_clocks clk_ref]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The flow reads this file again after clock tree synthesis, and the clock must then be
# propagated through the tree.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# DRIVERS AND LOADS
# Every output drives a level shifter's input, three thick-oxide gates of about 12 fF with
# their wiring.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]
set_max_fanout 8 [current_design]

# ASYNCHRONOUS INPUTS
# start and ring are sampled by the first stage of a three-stage synchroniser, and rst_n is
# asserted and released at any time, so none of them has a hold or removal check against
# clk_ref. A maximum delay still bounds each path. For start and ring it keeps the first stage
# close to the pin. For rst_n it keeps the spread of the release across the registers to a small
# part of a cycle. A register that leaves reset one cycle late is harmless, because in the first
# cycle after the release only drive_en, the low bit of the drive counter and the synchronisers'
# first stages change.
set async_inputs [get_ports {start ring rst_n}]
set_input_delay 0.0 -clock clk_ref $async_inputs
set_max_delay 20.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# OUTPUTS
# The level shifters are not clocked, but drive and demclk set the demodulator's phase, so every
# output must settle within a fifth of a reference cycle of the clock edge.
set_output_delay -max [expr {0.2 * $clk_period}] -clock clk_ref [all_outputs]
set_output_delay -min 0.0 -clock clk_ref [all_outputs]
