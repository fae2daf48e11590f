  let a0 = const.lo_${pin}[$$j] * vsup
  let a1 = const.hi_${pin}[$$j] * vsup
  alter @vnfi_${pin}[pwl] = [ 0 $$&a0 $$&t0 $$&a0 $$&t1 $$&a1 $$&tstop $$&a1 ]
  alter @vnhi_${pin}[pwl] = [ 0 $$&a0 $$&t0 $$&a0 $$&t1 $$&a1 $$&tstop $$&a1 ]
