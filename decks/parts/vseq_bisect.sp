  let st = 0
  let it = 0
  let nex = 0
  let ntr = 0
  let lofail = 0
  let lim = 0
  let dr = 0
  let qra = 0
  let qrb = 0
  let xam = const.jv_xa[j]
  let xlo = const.jv_xl[j]
  let xhi = const.jv_xh[j]
  let xmn = const.jv_xn[j]
  let sp = const.jv_sp[j]
  let res = const.jv_rs[j]
  let tmax = const.jv_tm[j]
  let tsa = const.jv_ta[j]
  let tsb = const.jv_tb[j]
  let tse = const.jv_te[j]
  let qx = const.jv_qx[j]
  let vo = const.jv_vo[j]
  let tr0 = const.jv_tr[j]
  let dmul = const.jv_dm[j]
${guide}
  while it < ${nmax}
    if (st > 2.5) & (st < 3.5) & (xhi - xlo <= res)
      let st = 5
    end
    if st < 4.5
      if st < 0.5
        let x = xam
      end
      if (st > 0.5) & (st < 1.5)
        let x = xhi
      end
      if (st > 1.5) & (st < 2.5)
        let x = xlo
      end
      if (st > 2.5) & (st < 3.5)
        let x = 0.5 * (xlo + xhi)
      end
${pwl}
      let tl = const.jv_lc[j]
      let tmv = const.jv_mb[j] + const.jv_mm[j] * x
      if tmv > tl
        let tl = tmv
      end
*     the end 0.382 of a step off the step grid (recapo.liberty.verify_seq.END_FRACTION says why)
      let tstop = tl + tmax * (ceil((const.jv_ts[j] - tl) / tmax) + 0.382)
      tran $$&tmax $$&tstop 0 $$&tmax
      let ntr = ntr + 1
${pass}
      if st < 0.5
        meas tran qa find v(${out}) at=$$&tsa
        meas tran qb find v(${out}) at=$$&tsb
        let qra = qa
        let qrb = qb
      end
      destroy all
      if st < 0.5
        if ok < 0.5
          echo "error: job $$&j: the run with ample margin fails (deck seq_verify, ${what})"
          let st = 9
        else
          let dr = dl
          let lim = ${degrade} * dl
          let st = 1
          if xhi >= xam
            let xhi = xam
            let st = 2
          end
        end
      else
        if st < 1.5
          if ok > 0.5
            let st = 2
            if lofail > 0.5
              let st = 3
            end
          else
            let xlo = xhi
            let lofail = 1
            let xhi = xhi + sp
            let sp = 2 * sp
            let nex = nex + 1
            if xhi >= xam
              let xhi = xam
              let st = 3
            end
          end
        else
          if st < 2.5
            if ok < 0.5
              let st = 3
            else
              if xlo <= xmn
                echo "error: job $$&j: passes at the smallest offset $$&xmn (deck seq_verify, ${what})"
                let st = 9
              else
                let xhi = xlo
                let xlo = xlo - sp
                let sp = 2 * sp
                let nex = nex + 1
                if xlo < xmn
                  let xlo = xmn
                end
              end
            end
          else
            if ok > 0.5
              let xhi = x
            else
              let xlo = x
            end
          end
        end
      end
    end
    let it = it + 1
  end
  if st < 4.5
    echo "error: job $$&j: no result in ${nmax} runs (deck seq_verify, ${what})"
  end
  echo "con = $$&xhi"
  echo "cfl = $$&xlo"
  echo "dref = $$&dr"
  echo "nexp = $$&nex"
  echo "ntran = $$&ntr"
  echo "qra = $$&qra"
  echo "qrb = $$&qrb"
