  let lv = const.sd_${pin}[k]
  alter @V${name}[pwl] = [ 0 $$&lv 1 $$&lv ]
