  let x = 0
${pwl}
${guide}
  let lp = const.jv_lp[j]
  alter Vpull dc = $$&lp
  let cl = const.jv_cl[j]
  alter Cload $$&cl
  let tstop = const.jv_ts[j]
  let tmax = const.jv_tm[j]
  let g0 = const.jv_g0[j]
  let done = 0
  let nw = 0
  let ng = 0
  while ng < ${ngrow}
    if done < 0.5
*     the end 0.382 of a step off the step grid (recapo.liberty.verify_seq.END_FRACTION says why)
      let tstop = g0 + tmax * (ceil((tstop - g0) / tmax - 1e-6) + 0.382)
      tran $$&tmax $$&tstop 0 $$&tmax
      let i0 = i(vzm)[0]
      let ith = const.jv_fi[j] * abs(i0)
      let iz = abs(i(vzm))
      let ie = iz[length(iz) - 1]
      if ie < ith
        let done = 1
      else
        destroy all
        let tstop = g0 + ${grow} * (tstop - g0)
        let nw = nw + 1
      end
    end
    let ng = ng + 1
  end
  if done < 0.5
    echo "error: job $$&j: the driver current does not fall below its threshold in the largest window (deck seq_verify, ${what})"
  else
    let z0 = v(${out})[0]
    echo "zpre = $$&z0"
    echo "ipre = $$&i0"
    echo "iend = $$&ie"
    echo "nwin = $$&nw"
    meas tran tdi when iz=$$&ith cross=LAST
    destroy all
  end
