  let pw = vector(${npw})
  let pw[0] = 0
  let pw[1] = const.l0_${pin}[k] * vsup
