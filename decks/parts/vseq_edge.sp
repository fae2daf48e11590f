  let x = 0
${pwl}
${guide}
  let cl = const.jv_cl[j]
  alter Cload $$&cl
  let tstop = const.jv_ts[j]
  let tmax = const.jv_tm[j]
  let tsa = const.jv_ta[j]
  let tsb = const.jv_tb[j]
  let tse = const.jv_te[j]
  let vo = const.jv_vo[j]
  let vl = const.jv_vl[j]
  let vh = const.jv_vh[j]
  tran $$&tmax $$&tstop 0 $$&tmax
  meas tran qa find v(${out}) at=$$&tsa
  meas tran qb find v(${out}) at=$$&tsb
  meas tran qe find v(${out}) at=$$&tse
  if abs(qe - qb) > 0.5 * vsup
    meas tran tco when v(${out})=$$&vo cross=LAST
    meas tran tcl when v(${out})=$$&vl cross=LAST
    meas tran tch when v(${out})=$$&vh cross=LAST
  else
    echo "error: job $$&j: ${out} did not switch at the measured edge (deck seq_verify, ${what})"
  end
  destroy all
