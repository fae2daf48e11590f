* NLDM tables of ${cell} (${netlist_name}) at one corner, every arc in one model load.
* A row is one (arc, sensitising side state, input edge); per row the loops run every input
* transition (outer) and every output load (inner). Each point is its own tran whose initial op
* has every input at its pre-edge level, so each edge starts from the DC steady state of its
* pre-edge code and nothing of an earlier edge leaks in (internal nodes that float in one code
* keep the charge of the last one otherwise). The arc input ramps linearly 0..100 % between t0
* and t0 + ramp; the arc output carries the point's load, every other output the smallest load.
* Per point, in loop order:
*   nd   input threshold -> output threshold (last output crossing: a glitch does not count)
*   ns   output slew-lower -> slew-upper threshold time (sign = direction)
*   ny0  output at t0 (pre-edge level), ny1 output at the end (swing completion check)
* Row tables (compose, one value per row): lv0_<pin>/lv1_<pin> input levels before/after the
* edge, si_<pin>/so_<out> selectors of the arc's input and output, vin/vout/vlo/vhi threshold
* voltages, rs ramp scale (0..100 % time per library transition). Time scales from the drive ladder
* (recapo.liberty.drive), per row and load q = k x ${ncl} + il: slow[q] = |delay| + transition,
* fast[q] = transition, both at the fastest input edge. The largest time step is
* max(fast[q], ${ramp_share} x ramp) / ${step_div}, and at most ramp / ${ramp_steps}; the quiet time before the ramp ${t0_steps} steps; the
* window after the ramp ${settle} x slow[q], rounded up to whole steps.
*@meas nd ns ny0 ny1
.lib ${model_lib} ${process}
.temp ${temp}
.option nomod reltol=${reltol}
${netlist}
Vpwr vdd 0 ${vdd}
${input_sources}
Xdut ${ports} ${cell}
${load_caps}
.control
${row_tables}
compose tr values ${transitions}
compose cl values ${loads}
compose slow values ${slow}
compose fast values ${fast}
let t0 = 0
let tmax = 0
let q = 0
let cmin = ${cmin}
let k = 0
let ir = 0
let il = 0
let a0 = 0
let a1 = 0
let ramp = 0
let t1 = 0
let tstop = 0
let tend = 0
let c = 0
let vth_in = 0
let vth_out = 0
let vth_lo = 0
let vth_hi = 0
while k < ${nrows}
  let vth_in = const.vin[k]
  let vth_out = const.vout[k]
  let vth_lo = const.vlo[k]
  let vth_hi = const.vhi[k]
  let ir = 0
  while ir < ${ntr}
    let il = 0
    while il < ${ncl}
      let q = k * ${ncl} + il
      let ramp = const.tr[ir] * const.rs[k]
      let tmax = const.fast[q] / ${step_div}
      if ${ramp_share} * ramp / ${step_div} > tmax
        let tmax = ${ramp_share} * ramp / ${step_div}
      end
      if ramp / ${ramp_steps} < tmax
        let tmax = ramp / ${ramp_steps}
      end
      let t0 = ${t0_steps} * tmax
      let t1 = t0 + ramp
      let tstop = t1 + ${settle} * const.slow[q]
*     a whole number of largest steps after the ramp: an end a sliver past the last step stopped
*     one tran with 'timestep too small' at its final time (a221oi_1 ff, measured)
      let tstop = t1 + ceil((tstop - t1) / tmax) * tmax
      let tend = tstop - 2 * tmax
${set_inputs}
${set_loads}
      tran $$&tmax $$&tstop 0 $$&tmax
      let xin = 0 * time
${sum_inputs}
      let yout = 0 * time
${sum_outputs}
      meas tran nd trig xin val=$$&vth_in cross=1 targ yout val=$$&vth_out cross=LAST
      meas tran ns trig yout val=$$&vth_lo cross=LAST targ yout val=$$&vth_hi cross=LAST
      meas tran ny0 find yout at=$$&t0
      meas tran ny1 find yout at=$$&tend
      destroy all
      let il = il + 1
    end
    let ir = ir + 1
  end
  let k = k + 1
end
.endc
.end
