# Path timing of a chain (recapo.liberty.path_timing): the sample library, the gate-level Verilog,
# the corner's SDC and the SPEF of the stage-to-stage wires; the max path from the input for an
# input rise and an input fall, then the SDF of this design (with the SPEF's wire delays).
# Inputs (env): RECAPO_LIB, RECAPO_VERILOG, RECAPO_TOP, RECAPO_SDC, RECAPO_SPEF, RECAPO_SDF,
# RECAPO_IN, RECAPO_OUT. The marker lines delimit each report for the parser.
# OpenSTA exits 0 on warnings: the caller greps the output for lines starting Warning or Error.
read_liberty $::env(RECAPO_LIB)
read_verilog $::env(RECAPO_VERILOG)
link_design $::env(RECAPO_TOP)
read_sdc $::env(RECAPO_SDC)
read_spef $::env(RECAPO_SPEF)
foreach edge {rise fall} {
  puts "recapo_path $edge begin"
  report_checks -path_delay max -${edge}_from [get_ports $::env(RECAPO_IN)] -to [get_ports $::env(RECAPO_OUT)] \
    -fields {cap slew input_pins} -digits 6
  puts "recapo_path $edge end"
}
write_sdf -digits 6 $::env(RECAPO_SDF)
puts "recapo_sdf written"
