set clk_period 8.333

# Each corner is timed in its own session with its own tctrl. The flow loads
# both corners at once and repairs against the slow corner's budget.
set timing_corner slow
if {[info exists ::env(CTRL_CORNER)]} {
  set timing_corner $::env(CTRL_CORNER)
}
set tctrl [dict get {slow 1.4 typical 1.0 fast 0.7} $timing_corner]

set analog_outputs [get_ports {track top_rst up[*] dn[*] boost_en comp_en}]
set status_outputs [get_ports {code[*] eoc cal_done cal_error}]

# clock
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.1 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# 5% on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# The analog controls must arrive within tctrl of the rising edge at the clk
# port, so the clock tree's latency counts against the budget.
set_output_delay -clock clk -max [expr {$clk_period - $tctrl}] $analog_outputs
set_output_delay -clock clk -min 0 $analog_outputs

# status to the microcontroller
set_output_delay -clock clk -max [expr {0.3 * $clk_period}] $status_outputs
set_output_delay -clock clk -min 0 $status_outputs

# cmp leaves the SR latch after the strobe (4.17 + 1.2 ns at slow) and a
# decision of 0.7 to 1.5 ns, so 6.9 ns at worst. It cannot change before the
# falling edge.
set_input_delay -clock clk -max 6.9 [get_ports cmp]
set_input_delay -clock clk -min [expr {$clk_period / 2}] [get_ports cmp]

# asynchronous rst_n: the wait after reset only counts, so registers that leave reset a cycle apart just shift it
set_max_delay $clk_period -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# pd, cont and start each pass a two-flop synchronizer
set_max_delay $clk_period -ignore_clock_latency -from [get_ports {pd cont start}]
set_false_path -hold -from [get_ports {pd cont start}]

# cal_repeats is static while the controller runs and is read only in the wait before calibration
set_max_delay $clk_period -ignore_clock_latency -from [get_ports {cal_repeats[*]}]
set_false_path -hold -from [get_ports {cal_repeats[*]}]
