  let x = 0
${pwl}
${guide}
  let lp = const.jv_lp[j]
  alter Vpull dc = $$&lp
  let cl = const.jv_cl[j]
  alter Cload $$&cl
  let lq = const.jv_lq[j]
  alter @vs_${te}[pwl] = [ 0 $$&lq 1 $$&lq ]
  op
  let zp = v(${out})
  echo "zpost = $$&zp"
  destroy all
  alter @vs_${te}[pwl] = [ $$&pw_${te} ]
  let tstop = const.jv_ts[j]
  let tmax = const.jv_tm[j]
  let tse = const.jv_te[j]
  tran $$&tmax $$&tstop 0 $$&tmax
  let z0 = v(${out})[0]
  echo "zpre = $$&z0"
  meas tran ze find v(${out}) at=$$&tse
  let zlo = z0
  let zhi = zp
  if zp < z0
    let zlo = zp
    let zhi = z0
  end
  let vo = zlo + const.jv_fo[j] * (zhi - zlo)
  let vl = zlo + const.jv_fl[j] * (zhi - zlo)
  let vh = zlo + const.jv_fh[j] * (zhi - zlo)
  if abs(zp - z0) > 0.5 * vsup
    meas tran tco when v(${out})=$$&vo cross=LAST
    meas tran tcl when v(${out})=$$&vl cross=LAST
    meas tran tch when v(${out})=$$&vh cross=LAST
  else
    echo "error: job $$&j: ${out} does not swing when enabled (deck seq_verify, ${what})"
  end
  destroy all
