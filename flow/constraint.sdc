# Conversion control at 20 MHz

set clk_period 50.0

create_clock -name clk -period $clk_period [get_ports clk]

# After the tree is built this file is read again, so the clock must then
# be propagated to keep the tree's latency in the repair that follows.
if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# outputs, read on the same clock
set_output_delay [expr {0.1 * $clk_period}] -clock clk [all_outputs]

# comp and rst_n are asynchronous and pass the on-die synchronisers, so no path from them is timed
set_false_path -from [get_ports {comp rst_n}]
