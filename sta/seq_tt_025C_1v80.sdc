# Constraints of the sequential sign-off design (tests/cases/seq_top.v) at tt_025C_1v80.
# Values: sta/spec.json ("corners" -> tt_025C_1v80, "seq_clock"); tests/test_seq_signoff.py compares them.
# A real clock on the clock port, propagated: register and latch clock pins see the port's input
# transition. The clock port takes no input delay (all_inputs -no_clocks).
create_clock -name clk -period 1000 -waveform {0 500} [get_ports clk]
set_propagated_clock [get_clocks clk]
set_input_delay 0 -clock clk [all_inputs -no_clocks]
set_output_delay 0 -clock clk [all_outputs]
set_input_transition 0.05 [all_inputs]
set_load 0.005 [all_outputs]
set_timing_derate -early 1
set_timing_derate -late 1
