  meas tran mb find v(${path}) at=$$&t0
  echo "${label}_s = $$&mb"
  meas tran mb find v(${path}) at=$$&tw
  echo "${label}_e = $$&mb"
