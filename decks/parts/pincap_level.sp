  let a1 = const.${table}_${pin}[$$j] * vsup
  alter @vnfi_${pin}[pwl] = [ 0 $$&a1 $$&t0 $$&a1 $$&t1 $$&a1 $$&tstop $$&a1 ]
  alter @vnhi_${pin}[pwl] = [ 0 $$&a1 $$&t0 $$&a1 $$&t1 $$&a1 $$&tstop $$&a1 ]
