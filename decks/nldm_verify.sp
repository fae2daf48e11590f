* NLDM verification bench (recapo.liberty.verify), independent of the characterisation bench:
* timing group ${group} of ${cell} (${netlist_name}) as the Liberty file under test writes it,
* input edge ${in_edge} of ${arc_node}, ${nrows} sensitising side states x ${npts} (transition, load)
* points, all in one model load.
* Per row (one side state): one op with the arc input at its post-edge level gives yp (printed as
* ypost), the output's post-edge DC level. Per point: the arc input is a linear ramp from its
* pre-edge level at t0 to its post-edge level at t1 (0..100 % time = transition x derate / slew span,
* set by the caller), the arc output ${out_node} carries the point's load, every other output the
* table's smallest load; every tran starts from its own initial op, the DC steady state of the
* pre-edge code. The ramp's PWL ends at t1 and holds. Every window after t1 is a whole number of
* steps (tstop = t1 + tmax x ceil((tstop - t1) / tmax)): ngspice-45 stopped one tran of 47k with
* "Timestep too small ... timestep = 0" at its very end, a window after the last PWL corner of
* 377.5 steps (an R-C with the same PWL, tmax and tstop does it too); whole steps did not.
* Per point:
*   pass 1 (sizing): step tm, window ts (the caller's rule from index values and limits); while the
*     output ends farther than ${band} of its swing from yp the window after t1 grows x${grow} and the
*     step x2 (at most ${ngrow} runs; then an error). It gives the output's own edge time
*     tq = |t(80 % Vdd) - t(20 % Vdd)| (last crossings) and tsx, the last time the output was
*     farther than ${band} of its swing from its end level.
*     Its delay estimate dl = |t(output at ${vd} V) - t(input threshold)| is floored at ${dfloor} s
*     (where the bound turns absolute) and at tq / ${dk}.
*   pass 2 (measured): step tmax = min(tq, ${ramp_k} x ramp, dl) / ${div}, window tstop =
*     max(tsx, t1) + ${tail} x tq.
* Printed per point: ye1 (pass-1 output at its end), nw1 (pass-1 window growths); from pass 2: tm2
* (its step), y0 (output at t0), yend (output at tstop - tmax) and the times of the output's LAST
* crossing of each threshold for both directions (the caller picks the direction the output really
* moved): tor/tlr/thr rise output threshold, slew lower, slew upper; tof/tlf/thf fall.
* Row tables (compose, one value per row, plus one pad value: a one-value vector is a scalar that
* cannot be indexed): sd_<pin> side input levels (V), a0/a1 arc input levels.
* Point tables (one value per point, plus the pad): tb (t0), te (t1), ts (pass-1 tstop), tm
* (pass-1 tmax), cl (load, F).
*@meas ypost ye1 nw1 tm2 y0 yend tor tlr thr tof tlf thf
.lib ${model_lib} ${process}
.temp ${temp}
.option nomod ${options}
${netlist}
Vpwr vdd 0 ${vdd}
${side_sources}
Varc ${arc_node} 0 pwl(0 0 1 0)
Cload ${out_node} 0 ${cmin}
${other_loads}
Xdut ${ports} ${cell}
.control
${row_tables}
compose a0 values ${a0}
compose a1 values ${a1}
compose tb values ${t0s}
compose te values ${t1s}
compose ts values ${tstops}
compose tm values ${tmaxs}
compose cl values ${loads}
let k = 0
let ip = 0
let lv = 0
let lv0 = 0
let lv1 = 0
let yp = 0
let t0 = 0
let t1 = 0
let ramp = 0
let tstop = 0
let tmax = 0
let tend = 0
let c = 0
let ys = 0
let ye = 0
let yband = 0
let tq = 0
let tsx = 0
let dl = 0
let done = 0
let ng = 0
let nw = 0
while k < ${nrows}
${set_sides}
  let lv0 = const.a0[k]
  let lv1 = const.a1[k]
  alter @Varc[pwl] = [ 0 $$&lv1 1 $$&lv1 ]
  op
  let yp = v(${out_node})
  echo "ypost = $$&yp"
  destroy all
  let ip = 0
  while ip < ${npts}
    let t0 = const.tb[ip]
    let t1 = const.te[ip]
    let ramp = t1 - t0
    let tstop = const.ts[ip]
    let tmax = const.tm[ip]
    let c = const.cl[ip]
    alter Cload $$&c
    let done = 0
    let nw = 0
    let ng = 0
    while ng < ${ngrow}
      if done < 0.5
        let tstop = t1 + tmax * ceil((tstop - t1) / tmax)
        alter @Varc[pwl] = [ 0 $$&lv0 $$&t0 $$&lv0 $$&t1 $$&lv1 ]
        tran $$&tmax $$&tstop 0 $$&tmax
        let ys = v(${out_node})[0]
        let ye = v(${out_node})[length(v(${out_node})) - 1]
        if abs(ye - yp) <= ${band} * abs(yp - ys)
          let done = 1
        else
          destroy all
          let tstop = t1 + ${grow} * (tstop - t1)
          let tmax = 2 * tmax
          let nw = nw + 1
        end
      end
      let ng = ng + 1
    end
    if done < 0.5
      echo "error: point $$&ip of row $$&k did not settle in the largest pass-1 window (deck nldm_verify)"
    end
    echo "ye1 = $$&ye"
    echo "nw1 = $$&nw"
    meas tran p20 when v(${out_node})=${v20} cross=LAST
    meas tran p80 when v(${out_node})=${v80} cross=LAST
    let tq = abs(p80 - p20)
    let yband = ye - ${band} * (ye - ys)
    meas tran px when v(${out_node})=$$&yband cross=LAST
    meas tran p50 when v(${out_node})=${vd} cross=LAST
    let tsx = px
    let dl = abs(p50 - t0 - ${fin} * ramp)
    destroy all
    if t1 > tsx
      let tsx = t1
    end
    let tstop = tsx + ${tail} * tq
    if dl < ${dfloor}
      let dl = ${dfloor}
    end
    if dl < tq / ${dk}
      let dl = tq / ${dk}
    end
    if ${ramp_k} * ramp < tq
      let tq = ${ramp_k} * ramp
    end
    if dl < tq
      let tq = dl
    end
    let tmax = tq / ${div}
    let tstop = t1 + tmax * ceil((tstop - t1) / tmax)
    let tend = tstop - tmax
    echo "tm2 = $$&tmax"
    alter @Varc[pwl] = [ 0 $$&lv0 $$&t0 $$&lv0 $$&t1 $$&lv1 ]
    tran $$&tmax $$&tstop 0 $$&tmax
    meas tran y0 find v(${out_node}) at=$$&t0
    meas tran yend find v(${out_node}) at=$$&tend
    meas tran tor when v(${out_node})=${vo_r} cross=LAST
    meas tran tlr when v(${out_node})=${vl_r} cross=LAST
    meas tran thr when v(${out_node})=${vh_r} cross=LAST
    meas tran tof when v(${out_node})=${vo_f} cross=LAST
    meas tran tlf when v(${out_node})=${vl_f} cross=LAST
    meas tran thf when v(${out_node})=${vh_f} cross=LAST
    destroy all
    let ip = ip + 1
  end
  let k = k + 1
end
.endc
.end
