# meeda_seq constraints, read by the flow and by the corner timing after it

current_design meeda_seq

set clk_period 125.0
set io_delay [expr {0.2 * $clk_period}]

# Clock and ports
create_clock -name clk -period $clk_period [get_ports clk]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_output_delay $io_delay -clock clk [all_outputs]

# Asynchronous enable
# en is a CMOS input with no timing relation to clk, so it is held to a bound
# alone, with no hold or removal check. It gates clk in the first cell that clk
# meets, and a clocked input delay by itself would time it against that gate.
# Its rising edge is resolved by the two-flop synchroniser, and its falling
# edge clears every flop at once. The input delay of zero only starts the
# bound. One period keeps every reset release ahead of the first gated_clk
# edge, which comes two live_clk edges after en at the earliest.
set_input_delay 0.0 -clock clk [get_ports en]
set_max_delay -ignore_clock_latency $clk_period -from [get_ports en]
set_false_path -hold -from [get_ports en]

# Derate
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05
