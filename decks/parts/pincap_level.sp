  let a1 = const.${table}_${pin}[$$j] * vdd
  alter @vfi_${pin}[pwl] = [ 0 $$&a1 1 $$&a1 ]
  alter @vhi_${pin}[pwl] = [ 0 $$&a1 1 $$&a1 ]
