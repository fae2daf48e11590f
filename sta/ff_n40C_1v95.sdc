# STA constraints at ff_n40C_1v95 (values: sta/spec.json; tests/test_signoff.py compares them).
# A virtual clock: the mapped designs are combinational, every path runs input -> output.
create_clock -name vclk -period 1000
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
set_input_transition 0.05 [all_inputs]
set_load 0.005 [all_outputs]
set_timing_derate -early 1
set_timing_derate -late 1
