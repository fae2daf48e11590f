* Drive of ${cell} (${netlist_name}): output delay and transition against load, in one model load.
* A row is one (arc, sensitising side state, input edge); per row the arc output carries each load
* of the ladder in turn (${ncl} loads, light to heavy), every other output the lightest. The arc
* input makes one linear ramp of ${ramp} s x rs (the library's fastest edge, 0..100 %) from the DC
* steady state of its pre-edge code (each point is its own tran).
* Window: the first load's is ${w0} s after the ramp; each next load's is ${grow} x (|delay| +
* |transition|) of the load before it (the ladder steps by at most 4x, so the window keeps about
* ten output time constants). The largest time step is the window / ${steps}.
* Per point, in loop order: nd (input threshold -> last output threshold crossing), ns (output
* slew-lower -> slew-upper time, sign = direction), ny0 / ny1 (output at the ramp start and at the
* end: the caller checks the swing).
*@meas nd ns ny0 ny1
.lib ${model_lib} ${process}
.temp ${temp}
.option nomod
${netlist}
Vpwr vdd 0 ${vdd}
${input_sources}
Xdut ${ports} ${cell}
${load_caps}
.control
${row_tables}
compose cl values ${loads}
let t0 = ${t0}
let cmin = ${cmin}
let k = 0
let il = 0
let a0 = 0
let a1 = 0
let ramp = 0
let t1 = 0
let w = 0
let tmax = 0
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
  let ramp = ${ramp} * const.rs[k]
  let t1 = t0 + ramp
  let w = ${w0}
  let il = 0
  while il < ${ncl}
    let tmax = w / ${steps}
    let tstop = t1 + w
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
    let wnext = ${grow} * (abs(nd) + abs(ns))
    set wnext = "$$&wnext"
    destroy all
    let w = $$wnext
    let il = il + 1
  end
  let k = k + 1
end
.endc
.end
