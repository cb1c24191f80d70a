# Conversion logic: ref_clk at 10 MHz, probe_clk at the counter's 20 MHz ceiling
current_design cacrel_logic

# Clocks
create_clock -name ref_clk -period 100.0 [get_ports ref_clk]
create_clock -name probe_clk -period 50.0 [get_ports probe_clk]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Port budgets, from the mean clock arrival at the registers once the tree is built
source /opt/signoff/sdc.tcl
set data_inputs [get_ports {start calibrate dmax[*] reg_we reg_addr[*] reg_wdata[*]}]
set outside [at_mean_arrival ref_clk]
set_input_delay {*}$outside -max 20.0 $data_inputs
set_input_delay {*}$outside -min 0.5 $data_inputs
set_output_delay {*}$outside -max 20.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# Gray count into the ref_clk synchronizer, the one path between the two asynchronous
# clocks. We name the capture pins because synthesis merges the top Gray bit with the
# binary count's.
set gray_sync [get_pins {window_counter.gray_meta*/D}]
if {[llength $gray_sync] != 13} {
  error "expected the 13 D pins of window_counter.gray_meta, found [llength $gray_sync]"
}
# Half a probe_clk period, so that a sample never mixes the bits of two counts
set_max_delay 25.0 -ignore_clock_latency -from [get_clocks probe_clk] -to $gray_sync
# No hold relation between the two clocks on the crossing
set_false_path -hold -from [get_clocks probe_clk] -to $gray_sync

# Reset. rst_n asserts at once at the reset synchronizers of both clocks and is released
# through them.
# rst_n counts from a ref_clk edge only so that the bound below has a start
set_input_delay 0.0 -clock ref_clk [get_ports rst_n]
# Release within a fifth of a probe_clk period at every synchronizer
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_n]
# No hold relation between rst_n and either clock
set_false_path -hold -from [get_ports rst_n]
