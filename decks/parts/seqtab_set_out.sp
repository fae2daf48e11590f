  let c = const.cl_${out}[k]
  alter Cl_${out} $$&c
