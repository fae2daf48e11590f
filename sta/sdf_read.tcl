# SDF round trip, second half (recapo.liberty.path_timing): a fresh session reads the library, the
# Verilog and the SDF written by sta/path.tcl; every delay arc must be annotated.
# Inputs (env): RECAPO_LIB, RECAPO_VERILOG, RECAPO_TOP, RECAPO_SDF.
# -report_unannotated lists what is not annotated (-list_not_annotated is deprecated in 3.1 and
# prints a Warning). The caller greps the output for lines starting Warning or Error.
read_liberty $::env(RECAPO_LIB)
read_verilog $::env(RECAPO_VERILOG)
link_design $::env(RECAPO_TOP)
read_sdf $::env(RECAPO_SDF)
report_annotated_delay -report_unannotated
