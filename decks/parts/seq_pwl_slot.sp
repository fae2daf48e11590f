  let pw[${it}] = const.st${s}_${pin}[k] + const.mv${s}_${pin}[k] * off
  let pw[${ib}] = pw[${iprev}]
  let pw[${ie}] = pw[${it}] + const.sr${s}_${pin}[k]
  let pw[${ia}] = const.sl${s}_${pin}[k] * vsup
