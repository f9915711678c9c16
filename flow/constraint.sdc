# The macro's logic at 50 MHz between the tester, the trim DAC and the leak detector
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

# The tester changes the starts, strobe and above on the falling clk edge.
set tester_inputs [get_ports {trim_start strobe above test_start}]
set_input_delay {*}$outside -clock_fall -max 2.0 $tester_inputs
set_input_delay {*}$outside -clock_fall -min 0.0 $tester_inputs

# The detector's comparators answer a code within the step that set it. Their flags are taken
# to arrive 16 ns after the rising edge, which leaves the logic the same 4 ns as an output.
set detector_flags [get_ports {flag_i flag_q}]
set_input_delay {*}$outside -max 16.0 $detector_flags
set_input_delay {*}$outside -min 0.0 $detector_flags

set_output_delay {*}$outside -max 4.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# rst_n is asynchronous to clk. Its release must reach every register within a quarter
# period, and its removal has no hold check.
set_input_delay {*}$outside 0.0 [get_ports rst_n]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
