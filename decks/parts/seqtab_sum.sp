  let yout = yout + const.so_${out}[k] * v(${node})
  let iout = iout + const.so_${out}[k] * i(vamm_${out})
