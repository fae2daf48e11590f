  let pw_${pin}[${i_t}] = const.t${s}_${pin}[j] + const.m${s}_${pin}[j] * x
  let pw_${pin}[${i_b}] = pw_${pin}[${i_p}]
  let pw_${pin}[${i_e}] = pw_${pin}[${i_t}] + const.r${s}_${pin}[j]
  let pw_${pin}[${i_l}] = const.l${s}_${pin}[j]
