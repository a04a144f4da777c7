# CHARM sequencer constraints

set clk_period 20
create_clock -name clk -period $clk_period [get_ports clk]

# asynchronous inputs
# EN, OK and rst_n change at any time against clk and reach only the clear pins
# of the OK synchroniser. Their release is timed as recovery from clk so that
# the wires to those pins keep a bound, and their removal checks are cut
# because a release anywhere in the cycle is resolved by the synchroniser.
set async_inputs [get_ports {en ok rst_n}]
set_input_delay -max [expr {0.2 * $clk_period}] -clock clk $async_inputs
set_input_delay -min 0 -clock clk $async_inputs
set_false_path -hold -from $async_inputs

# asynchronous clears
# The count and READY are cleared by the last synchroniser flop, which releases
# them only on a clock edge, so their recovery and removal checks are timed in
# full. Paths through a clear-to-Q arc are cut, because a clear is judged by
# those checks and never as data.
set_false_path -through [all_registers -async_pins] -through [all_registers -output_pins]

set_output_delay -max [expr {0.2 * $clk_period}] -clock clk [get_ports ready]
set_output_delay -min 0 -clock clk [get_ports ready]

# port environment
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
