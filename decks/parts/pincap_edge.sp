  let a0 = const.lo_${pin}[$$j] * vdd
  let a1 = const.hi_${pin}[$$j] * vdd
  alter @vfi_${pin}[pwl] = [ 0 $$&a0 $$&t0 $$&a0 $$&t1 $$&a1 $$&tstop $$&a1 ]
  alter @vhi_${pin}[pwl] = [ 0 $$&a0 $$&t0 $$&a0 $$&t1 $$&a1 $$&tstop $$&a1 ]
