# Sequential sign-off with OpenSTA (recapo.liberty.seq_signoff): a library, the mapped
# tests/cases/seq_top.v and sta/seq_<corner>.sdc (a real clock on the clock port). Reports, each
# between marker lines `recapo_seq <name> begin` / `recapo_seq <name> end` for the parser:
#   check_setup    check_setup -verbose (must print nothing)
#   endpoints      every constrained endpoint, setup and hold (-format end)
#   flop_setup     worst max path to a flop D (library setup time)
#   flop_hold      worst min path to a flop D (library hold time)
#   latch_setup    worst max path to a latch D (time borrowed from endpoint, Time Borrowing Information)
#   latch_hold     worst min path to a latch D (library hold time, against the closing edge)
#   latch_through  worst max path from a latch through D->Q (time given to startpoint)
#   tri_enable     worst max path with the tri-state enable pin falling (three_state_enable)
#   tri_disable    worst max path with the tri-state enable pin rising (three_state_disable)
#   tri_data       worst max path through the tri-state data pin (combinational)
#   mpw_verbose    report_check_types -min_pulse_width -verbose (the worst pin, in full)
#   mpw            every min_pulse_width check, one row per pin and pulse (-format end)
#   edges          report_edges from every input pin of every cell instance (the arc inventory)
# then write_sdf to RECAPO_SDF (the first half of the SDF round trip; sta/seq_sdf_read.tcl reads it).
# Inputs (env): RECAPO_LIB, RECAPO_VERILOG, RECAPO_TOP, RECAPO_SDC, RECAPO_FLOP, RECAPO_LATCH,
# RECAPO_TRI (cell names), RECAPO_TRI_EN, RECAPO_TRI_IN (tri-state pin names), RECAPO_DIGITS, RECAPO_SDF.
# OpenSTA exits 0 on warnings: the caller greps the output for lines starting Warning or Error.
read_liberty $::env(RECAPO_LIB)
read_verilog $::env(RECAPO_VERILOG)
link_design $::env(RECAPO_TOP)
read_sdc $::env(RECAPO_SDC)
set digits $::env(RECAPO_DIGITS)
source [file join [file dirname [info script]] seq_procs.tcl]

proc recapo_pins { cell pin } {
  return [get_pins -of_objects [get_cells -filter "ref_name == $cell"] -filter "lib_pin_name == $pin"]
}

set flop_d [recapo_pins $::env(RECAPO_FLOP) D]
set latch_d [recapo_pins $::env(RECAPO_LATCH) D]
set latches [get_cells -filter "ref_name == $::env(RECAPO_LATCH)"]
set tri_en [recapo_pins $::env(RECAPO_TRI) $::env(RECAPO_TRI_EN)]
set tri_in [recapo_pins $::env(RECAPO_TRI) $::env(RECAPO_TRI_IN)]
set full {-format full_clock_expanded -fields {slew cap input_pins}}

recapo_section check_setup { check_setup -verbose }
recapo_section endpoints {
  report_checks -path_delay min_max -group_path_count 100000 -endpoint_path_count 1 -format end -digits $digits
}
recapo_section flop_setup { report_checks -path_delay max -to $flop_d {*}$full -digits $digits }
recapo_section flop_hold { report_checks -path_delay min -to $flop_d {*}$full -digits $digits }
recapo_section latch_setup { report_checks -path_delay max -to $latch_d {*}$full -digits $digits }
recapo_section latch_hold { report_checks -path_delay min -to $latch_d {*}$full -digits $digits }
recapo_section latch_through {
  report_checks -path_delay max -from $latches -to [all_outputs] {*}$full -digits $digits
}
recapo_section tri_enable {
  report_checks -path_delay max -fall_through $tri_en -to [all_outputs] {*}$full -digits $digits
}
recapo_section tri_disable {
  report_checks -path_delay max -rise_through $tri_en -to [all_outputs] {*}$full -digits $digits
}
recapo_section tri_data {
  report_checks -path_delay max -through $tri_in -to [all_outputs] {*}$full -digits $digits
}
recapo_section mpw_verbose { report_check_types -min_pulse_width -verbose -digits $digits }
recapo_section mpw { recapo_mpw $digits }
recapo_section edges { recapo_edges $digits }
write_sdf -digits $digits -no_timestamp $::env(RECAPO_SDF)
puts "recapo_seq sdf written"
