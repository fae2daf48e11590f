  let vth = const.vt_${label}[k]
  meas tran t_${label} when v(${node})=$$&vth cross=LAST
