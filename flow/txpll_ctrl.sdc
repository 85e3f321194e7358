source /opt/signoff/sdc.tcl

# clocks
create_clock -name clk_ref2 -period 12.8 [get_ports clk_ref2]
create_clock -name clk_fb2 -period 11.628 [get_ports clk_fb2]

# clk_fb2b is clk_fb2 inverted by the analog side, so it is the same clock shifted by half a period
create_clock -name clk_fb2b -period 11.628 -waveform {5.814 11.628} [get_ports clk_fb2b]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# derate, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load of the analog side
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]

# crossings
# The feedback clocks and clk_ref2 are unrelated. -allow_paths keeps the crossings timed
# under the bounds below, because a plain asynchronous group removes them in OpenSTA.
set_clock_groups -name crossings -asynchronous -allow_paths -group {clk_ref2} -group {clk_fb2 clk_fb2b}

# Every path from the feedback clocks into clk_ref2 starts at a Gray count or at ref_lost,
# and is bounded by one clk_fb2 period. The bound is set clock to clock because synthesis
# merges the top Gray bit with its binary count register.
set feedback [get_clocks {clk_fb2 clk_fb2b}]
set_max_delay 11.63 -ignore_clock_latency -from $feedback -to [get_clocks clk_ref2]
set_false_path -hold -from $feedback -to [get_clocks clk_ref2]

# ref_alive, arm and ack into the watchdog's synchroniser
set_max_delay 11.63 -ignore_clock_latency -from [get_clocks clk_ref2] -to $feedback
set_false_path -hold -from [get_clocks clk_ref2] -to $feedback

# register bus
# The bus master is clocked by clk_ref2 and launches 0.5 to 4.0 ns after its edge.
set reference [at_mean_arrival clk_ref2]
set bus [get_ports {addr[*] wdata[*] we}]
set_input_delay {*}$reference -max 4.0 $bus
set_input_delay {*}$reference -min 0.5 $bus

# monitor levels and reset
# vt_low, vt_high and phase_ok are asynchronous levels into a two-stage synchroniser, and rst_n
# is released through one. Each is bounded by one clk_ref2 period from the pin and has no hold check.
set levels [get_ports {vt_low vt_high phase_ok rst_n}]
set_input_delay {*}$reference 0.0 $levels
set_max_delay 12.8 -ignore_clock_latency -from $levels
set_false_path -hold -from $levels

# outputs
# The analog side and the bus master need every output 4.0 ns before the next clk_ref2 edge.
set outputs [get_ports {band[*] preset pfd_en pd lock rdata[*]}]
set_output_delay {*}$reference -max 4.0 $outputs
set_output_delay {*}$reference -min 0.0 $outputs
