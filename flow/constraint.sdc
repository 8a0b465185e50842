# ------------------------------------------------------------------------------
# constraint.sdc  wake-up sequencer timing constraints
# ------------------------------------------------------------------------------

current_design wake_sequencer

set clock_period 100.0
set port_delay   [expr {0.1 * $clock_period}]
set port_load    0.020

# Clock
create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# The tree exists from the post-CTS hook on, and timing must follow it.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# Ports
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports pd]
set_input_delay  $port_delay -clock clk [get_ports pd]
set_output_delay $port_delay -clock clk [get_ports {srst ready}]
set_load $port_load [get_ports {srst ready}]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05
