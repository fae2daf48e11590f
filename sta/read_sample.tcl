# Sign-off read of a Recapo sample library with OpenSTA.
# Inputs (env): RECAPO_LIB (the .lib), RECAPO_VERILOG (netlist), RECAPO_TOP (top module).
# A virtual clock and input/output delays constrain the ports so report_checks shows the worst
# path from input to output through the a221oi_1 instances (no clock pins in the design).
set lib $::env(RECAPO_LIB)
set verilog $::env(RECAPO_VERILOG)
set top $::env(RECAPO_TOP)
read_liberty $lib
read_verilog $verilog
link_design $top
create_clock -name vclk -period 1000
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
set_input_transition 0.05 [all_inputs]
set_load 0.005 [all_outputs]
report_checks -path_delay max -fields {slew cap input_pins} -digits 4
