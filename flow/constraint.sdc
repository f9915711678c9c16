# Trim logic at 50 MHz between the tester and the trim DAC
source /opt/signoff/sdc.tcl

set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set outside [at_mean_arrival clk]

# The tester changes start, strobe and above on the falling clk edge.
set tester_inputs [get_ports {start strobe above}]
set_input_delay {*}$outside -clock_fall -max 2.0 $tester_inputs
set_input_delay {*}$outside -clock_fall -min 0.0 $tester_inputs

set_output_delay {*}$outside -max 4.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# rst_n is asynchronous to clk. Its release must reach every register within a quarter
# period, and its removal has no hold check.
set_input_delay {*}$outside 0.0 [get_ports rst_n]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
