  let a1 = const.pc_pl_${out}[k] * vsup
  alter vpull_${out} dc = $$&a1
