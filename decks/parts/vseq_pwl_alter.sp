  alter @vs_${pin}[pwl] = [ $$&pw_${pin} ]
