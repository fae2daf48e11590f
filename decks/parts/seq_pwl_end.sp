  alter @v${node}[pwl] = [ $$&pw ]
