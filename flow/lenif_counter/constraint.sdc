current_design lenif_counter

# clocks
create_clock -name clk -period 50 [get_ports clk]

# pulse clocks the packet toggle alone, at 2 MHz at most and high for about 150 ns
create_clock -name pulse -period 500 -waveform {0 150} [get_ports pulse]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}
set_clock_uncertainty -setup 0.25 [all_clocks]
set_clock_uncertainty -hold 0.1 [all_clocks]

# derates
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set outputs [all_outputs]
set_output_delay -clock clk -max 10 $outputs
set_output_delay -clock clk -min 0 $outputs

# The toggle level crosses into clk through a two-stage synchroniser. Its
# delay is bounded to a fifth of a clk period and it gets no hold check.
set_max_delay 10 -ignore_clock_latency -from [get_clocks pulse] -to [get_clocks clk]
set_false_path -hold -from [get_clocks pulse] -to [get_clocks clk]

# rst_n is asserted asynchronously and released through its own synchroniser
set_false_path -from [get_ports rst_n]

# window is set on pins and held while the counter runs
set_false_path -from [get_ports {window[*]}]
