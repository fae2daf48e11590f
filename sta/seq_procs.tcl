# Procedures shared by sta/seq_checks.tcl and sta/seq_sdf_read.tcl (recapo.liberty.seq_signoff).

# Run a report between marker lines `recapo_seq <name> begin` / `recapo_seq <name> end`.
proc recapo_section { name script } {
  puts "recapo_seq $name begin"
  uplevel 1 $script
  puts "recapo_seq $name end"
}

# The arc inventory: report_edges from every input pin of every cell instance, each pin's block
# headed `recapo_edges_from <pin>` (cell arcs, setup/hold and width checks, min:max values).
proc recapo_edges { digits } {
  foreach inst [get_cells *] {
    foreach pin [get_pins -of_objects $inst -filter "direction == input"] {
      puts "recapo_edges_from [get_full_name $pin]"
      report_edges -from $pin -digits $digits
    }
  }
}

# Every min_pulse_width check, one row per pin and pulse (high/low).
proc recapo_mpw { digits } {
  report_check_types -min_pulse_width -format end -max_count 100000 -digits $digits
}
