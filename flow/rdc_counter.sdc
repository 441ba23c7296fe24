create_clock -name clk -period 31.25 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set async_inputs [get_ports {osc nsel[*] dual rst_n}]

# osc, nsel, dual and rst_n are asynchronous to clk and each enters a two-flip-flop
# synchroniser (rst_n at its asynchronous clear), so they have no clock edge to
# be timed against. Their delay to the first stage is bounded well inside a period.
set_max_delay 5 -ignore_clock_latency -from $async_inputs

# a change on these inputs may land in any clock cycle, so no hold or removal check applies
set_false_path -hold -from $async_inputs

set_output_delay -clock clk -max 6 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
