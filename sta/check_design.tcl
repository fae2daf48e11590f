# Sign-off read of a Recapo library with OpenSTA: the library, a (mapped) netlist, the corner's SDC.
# Inputs (env): RECAPO_LIB, RECAPO_VERILOG, RECAPO_TOP, RECAPO_SDC.
# OpenSTA exits 0 on warnings: the caller greps the output for lines starting Warning or Error.
read_liberty $::env(RECAPO_LIB)
read_verilog $::env(RECAPO_VERILOG)
link_design $::env(RECAPO_TOP)
read_sdc $::env(RECAPO_SDC)
report_checks -path_delay max -fields {slew cap input_pins} -digits 4
report_checks -path_delay min -digits 4
