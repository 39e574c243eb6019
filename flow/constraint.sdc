create_clock -name clk -period 666.667 [get_ports clk]

# serial register clock, present with column_logic only
set serial [expr {[llength [get_ports -quiet sclk]] > 0}]
if {$serial} {
  create_clock -name sclk -period 100.0 [get_ports sclk]
}

set_clock_uncertainty -setup 0.25 [all_clocks]
set_clock_uncertainty -hold 0.1 [all_clocks]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# held digits
# Each set's latches change their outputs at the edge that ends the set's sampling half period,
# which is the falling edge for set A and the rising edge for set B in both modes.
set_input_delay -clock clk -clock_fall -max 50.0 [get_ports {ha la}]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports {ha la}]
set_input_delay -clock clk -max 50.0 [get_ports {hb lb}]
set_input_delay -clock clk -min 0.0 [get_ports {hb lb}]

# frame control and results
set_input_delay -clock clk -max 50.0 [get_ports {start rst_n}]
set_input_delay -clock clk -min 5.0 [get_ports {start rst_n}]
set results [concat [get_ports {first first_swap dvalid dout[*]}] [get_ports -quiet {dext[*]}]]
set_output_delay -clock clk -max 50.0 $results
set_output_delay -clock clk -min 0.0 $results

if {$serial} {
  set_input_delay -clock sclk -max 20.0 [get_ports {sdi scap supd}]
  set_input_delay -clock sclk -min 1.0 [get_ports {sdi scap supd}]
  set_output_delay -clock sclk -max 20.0 [get_ports {sdo swap trim_a[*] trim_b[*]}]
  set_output_delay -clock sclk -min 0.0 [get_ports {sdo swap trim_a[*] trim_b[*]}]

  # dext is captured and swap updated only between frames, so the crossings need only a bound
  set_max_delay -ignore_clock_latency 100.0 -from [get_clocks clk] -to [get_clocks sclk]
  set_max_delay -ignore_clock_latency 100.0 -from [get_clocks sclk] -to [get_clocks clk]
  set_false_path -hold -from [get_clocks clk] -to [get_clocks sclk]
  set_false_path -hold -from [get_clocks sclk] -to [get_clocks clk]
} else {
  set_input_delay -clock clk -max 50.0 [get_ports swap]
  set_input_delay -clock clk -min 5.0 [get_ports swap]
}
