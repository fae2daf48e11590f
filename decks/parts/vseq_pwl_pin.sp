  let pw_${pin} = vector(${n})
  let pw_${pin}[0] = 0
  let pw_${pin}[1] = const.l0_${pin}[j]
