* Constraints of ${cell} (${netlist_name}), a ${kind}: setup, hold or min_pulse_width by bisection,
* ${njobs} jobs (constraint x state x constrained edge x table point), one model load.
* A job's inputs follow their slot tables (recapo.cell.sequence): a clocked sequence from the DC
* point of a determined code stores the value and sets the side inputs, then the clock and the
* constrained edge; the edge that moves starts at its table time + mv x off, off being the
* constraint x (setup: clock threshold - data threshold; hold: data - clock; pulse width: between
* the pulse's two threshold crossings). The clock's pulse end comes from a second source in series
* with it (in_<clk>p), so a pulse narrower than its ramps is a truncated one, as a real driver's.
* Pass at x: the output ends within ${end_frac} of Vdd of its expected level qv[k]; where cd[k] = 1
* also its delay (ref[k] threshold -> its last crossing of ${out_thr} of Vdd) is at most
* (1 + ${degrade}) x the delay at the ample x; where cg[k] = 1 it never leaves its held level qh[k]
* by more than ${glitch} of Vdd after tg[k]. Sequence per job: x = xp[k] (must pass; gives the
* reference delay), x = xf[k] (must fail), then nit[k] halvings of [xf, xp]; printed: cx (the
* smallest passing x found), cd0 (the reference delay) and the checks.
* Output ${out} carries ${cload} F. Largest time step tmax[k]; a run lasts tlen[k] + x.
*@meas job cx cd0 cpass cfail
.lib ${model_lib} ${process}
.temp ${temp}
.option nomod reltol=${reltol}
${netlist}
Vpwr vdd 0 ${vdd}
${input_sources}
Xdut ${ports} ${cell}
Cload ${node} 0 ${cload}
.control
${job_tables}
let vsup = ${vdd}
let k = 0
let it = 0
let off = 0
let lo = 0
let hi = 0
let dref = 0
let tq = 0
let tstop = 0
let tm = 0
let okv = 0
let dl = 0
let pass0 = 0
let fail1 = 0
while k < ${njobs}
  let it = 0
  let lo = const.xf[k]
  let hi = const.xp[k]
  let dref = 0
  let pass0 = 0
  let fail1 = 0
  while it < const.nit[k] + 2
    let off = 0.5 * (lo + hi)
    if it < 0.5
      let off = const.xp[k]
    end
    if abs(it - 1) < 0.5
      let off = const.xf[k]
    end
${set_inputs}
    let tstop = const.tlen[k] + abs(off)
    let tm = const.tmax[k]
    tran $$&tm $$&tstop 0 $$&tm
    let tq = tstop - 2 * tm
    meas tran qe find v(${node}) at=$$&tq
    let okv = abs(qe - const.qv[k] * vsup) <= ${end_frac} * vsup
    let dl = 0
    if const.cd[k] > 0.5
      if okv > 0.5
        let tm = ${out_thr} * vsup
        meas tran tx when v(${node})=$$&tm cross=LAST
        let dl = tx - const.tref[k] - const.trmv[k] * off
        if it < 0.5
          let dref = dl
        end
        let okv = dl <= (1 + ${degrade}) * dref
      end
    end
    if const.cg[k] > 0.5
      let tm = const.tg[k]
      meas tran qmx max v(${node}) from=$$&tm to=$$&tq
      meas tran qmn min v(${node}) from=$$&tm to=$$&tq
      let tm = const.qh[k] * vsup
      if abs(qmx - tm) > ${glitch} * vsup
        let okv = 0
      end
      if abs(qmn - tm) > ${glitch} * vsup
        let okv = 0
      end
    end
    set okvs = "$$&okv"
    set dls = "$$&dl"
    set drefs = "$$&dref"
    destroy all
    let okv = $$okvs
    let dl = $$dls
    let dref = $$drefs
    if it < 0.5
      let pass0 = okv
    end
    if abs(it - 1) < 0.5
      let fail1 = 1 - okv
    end
    if it > 1.5
      if okv > 0.5
        let hi = off
      else
        let lo = off
      end
    end
    let it = it + 1
  end
  if pass0 < 0.5
    echo "error: job $$&k fails at the ample x (deck constraint)"
  end
  if fail1 < 0.5
    echo "error: job $$&k passes at the failing x (deck constraint)"
  end
  echo "job = $$&k"
  echo "cx = $$&hi"
  echo "cd0 = $$&dref"
  echo "cpass = $$&pass0"
  echo "cfail = $$&fail1"
  let k = k + 1
end
.endc
.end
