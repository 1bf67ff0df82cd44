# cal_fsm timing constraints

current_design cal_fsm

set clk_period 10.0

# Clock from a kit buffer in the analog top level
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set_clock_transition 0.1 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# Drive inputs from kit buffers
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {dec rst_n}]

# Comparator decision
# dec is launched by the comparator on the falling edge (it evaluates while
# clk is low) and its SR latch holds it through the next rising edge. Allow
# 3 ns after the falling edge for the latch to resolve and its buffer to drive.
set_input_delay -max 3.0 -clock clk -clock_fall [get_ports dec]
set_input_delay -min 0.2 -clock clk -clock_fall [get_ports dec]

# Asynchronous reset
# rst_n only clears the synchroniser, whose second flop releases the rest on
# one edge, so its own arrival is never timed.
set_input_delay 0.0 -clock clk [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# Outputs into kit buffers in the analog blocks
# The tuning DAC and the hold switches settle within the cycle that follows
# the edge, so the outputs must arrive in its first half. The analog side has
# no hold requirement.
set_load 0.02 [all_outputs]
set_output_delay -max 5.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
