  let a1 = const.${table}_${pin}[$$j] * vsup
  alter @v${node}[pwl] = [ 0 $$&a1 1 $$&a1 ]
