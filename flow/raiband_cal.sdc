# clocks
create_clock -name clk_ref -period 31.25 [get_ports clk_ref]

# fdiv peaks at 191 MHz (3055 MHz over 16, ff_cold at code 0), and 4.5 ns (222 MHz) is about
# 16% above it
create_clock -name fdiv -period 4.5 [get_ports fdiv]

# the counters behind the clock gate see fdiv through its GCLK pin only
create_generated_clock -name fdiv_gated -combinational -source [get_ports fdiv] \
  [get_pins fdiv_gate.gate_cell/GCLK]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
# every input is received by a buf_2, as from the divider and the baseband, and every output drives
# a cell input near by. the baseband launches rst_n and reads done and code on clk_ref, and takes a
# fifth of the period for its side of each path.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_input_delay -clock clk_ref -max 6.25 [get_ports rst_n]
set_input_delay -clock clk_ref -min 1.0 [get_ports rst_n]
set_output_delay -clock clk_ref -max 6.25 [all_outputs]
set_output_delay -clock clk_ref -min 0.0 [all_outputs]

# reset
# rst_n asserts without a clock and holds every register until the synchronised release, so its
# fall through the clear and preset pins is not timed. the release stays timed.
set_false_path -fall_through [get_nets {ref_reset_sync[1]}]

# crossings
# each keeps a bound of one fdiv period and loses its hold check

# run and window enter the fdiv domain through two flops each
set_max_delay 4.5 -ignore_clock_latency -from [get_clocks clk_ref] -to [get_cells run_sync*]
set_false_path -hold -from [get_clocks clk_ref] -to [get_cells run_sync*]
set_max_delay 4.5 -ignore_clock_latency -from [get_clocks clk_ref] -to [get_cells window_sync*]
set_false_path -hold -from [get_clocks clk_ref] -to [get_cells window_sync*]

# the activity counter is gray, so at most one bit moves while clk_ref samples it. synthesis
# renames some of its registers, so they are found from the samplers.
set activity_gray [get_fanin -to [get_pins activity_meta*/D] -flat -startpoints_only -only_cells]
set_max_delay 4.5 -ignore_clock_latency -from $activity_gray -to [get_cells activity_meta*]
set_false_path -hold -from $activity_gray -to [get_cells activity_meta*]

# the reset leaves the activity counter while the clock gate is still closed
set_max_delay 4.5 -ignore_clock_latency -from [get_clocks clk_ref] -to $activity_gray
set_false_path -hold -from [get_clocks clk_ref] -to $activity_gray

# the edge count is read a reference cycle after the window closes, and its last step comes at
# most 25 ns after the close, which leaves 6.25 ns for the path
set_max_delay 4.5 -ignore_clock_latency -from [get_cells edge_count*] -to [get_clocks clk_ref]
set_false_path -hold -from [get_cells edge_count*] -to [get_clocks clk_ref]

# count_clear is released while window_sync holds the counter still
set_max_delay 4.5 -ignore_clock_latency -from [get_cells count_clear*] -to [get_pins edge_count*/RESET_B]
set_false_path -hold -from [get_cells count_clear*] -to [get_pins edge_count*/RESET_B]

# the counter stays cleared while count_clear is high, so its next state is of no account then.
# the clear's way on to code is a clk_ref path and stays timed.
set_false_path -from [get_cells count_clear*] -to [get_pins edge_count*/D]
