  let v = const.pl_${out}[k] * vsup
  alter Vpull_${out} dc = $$&v
  let v = const.rp_${out}[k]
  alter Rpull_${out} $$&v
