# SDF round trip of the sequential sign-off, second half (recapo.liberty.seq_signoff): a fresh
# session reads the library, the mapped netlist, the SDC and the SDF that sta/seq_checks.tcl wrote
# (its tri-state IOPATHs completed to 6 values by the caller: OpenSTA 3.1 writes only 2). Reports,
# between marker lines `recapo_seq <name> begin` / `recapo_seq <name> end`:
#   delays   report_annotated_delay -report_unannotated (every delay arc must be annotated)
#   checks   report_annotated_check -report_unannotated (every setup, hold and width check)
#   edges    report_edges from every input pin of every cell instance (the annotated values)
#   mpw      every min_pulse_width check (-format end)
# Inputs (env): RECAPO_LIB, RECAPO_VERILOG, RECAPO_TOP, RECAPO_SDC, RECAPO_SDF, RECAPO_DIGITS.
# The caller greps the output for lines starting Warning or Error.
read_liberty $::env(RECAPO_LIB)
read_verilog $::env(RECAPO_VERILOG)
link_design $::env(RECAPO_TOP)
read_sdc $::env(RECAPO_SDC)
read_sdf $::env(RECAPO_SDF)
set digits $::env(RECAPO_DIGITS)
source [file join [file dirname [info script]] seq_procs.tcl]

recapo_section delays { report_annotated_delay -report_unannotated }
recapo_section checks { report_annotated_check -report_unannotated }
recapo_section edges { recapo_edges $digits }
recapo_section mpw { recapo_mpw $digits }
