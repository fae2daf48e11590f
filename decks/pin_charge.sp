* Pin charge of ${cell} (${netlist_name}): every input pin x side state x input edge (${njobs} jobs)
* in one model load. Two copies of the cell, each with its own input sources so that the pin's
* charge is measured in each separately:
*   FREE  Xf: every output loaded with ${cload} F (what a driver sees: gate plus Miller charge);
*   HELD  Xh: every output an ideal source at its pre-edge DC level (gate charge only).
* Per job: op at the post-edge code (free output levels yt), op at the pre-edge code (yf), the held
* sources set to yf, then ONE tran whose initial op is the DC steady state of the pre-edge code.
* The pin ramps linearly from t0 = ${tr} s to t0 + ${tr} s (the same ramp on both copies); the run
* lasts ${tstop} s. Window [t0, tw], tw = max(t0 + tr, t80 of the latest free output that moves),
* t80 = 80 % of the output's own DC swing yf -> yt; it moves if |yt - yf| >= ${sw_frac} x Vdd. A moving
* output that does not reach t80, or does not end within ${done_frac} of its swing from yt, is an error;
* so is a job that moves fewer than ${moved_min} outputs (1 where the cell is functional; 0 where it is
* not: there an edge may move no output, and its window is the input ramp alone).
* Printed per job: job, tw (s); qf, qh = charge delivered INTO the pin by its source over the window
* (C, free and held copy); per output sw_o, yf_o, yt_o (V); per node n of each copy the voltage at
* the window's start and end: bf_n_s, bf_n_e (free), bh_n_s, bh_n_e (held).
* Nodes: nfi_p / nhi_p inputs, nfo_o / nho_o outputs of the free / held copy. No control vector may
* share a node's name (ngspice then reads the node's vector of the current plot, even for const.x).
*@meas job tw qf qh ${out_meas} ${bias_meas}
.lib ${model_lib} ${process}
.temp ${temp}
.option nomod
${netlist}
Vpwr vdd 0 ${vdd}
${input_sources}
Xf ${ports_free} ${cell}
Xh ${ports_held} ${cell}
${loads}
${held_sources}
.control
* Input currents at 0.2 V are ~1e-11 A and gate charges ~1e-15 C: the default abstol (1e-12 A)
* and chgtol (1e-14 C) would not resolve them; 1e-18 C is 0.03 % of a pin's charge.
option abstol=1e-16 reltol=1e-4 chgtol=1e-18
let vsup = ${vdd}
${job_tables}
let tr = ${tr}
let t0 = ${tr}
let t1 = 2 * ${tr}
let tstop = ${tstop}
let tmax = ${tmax}
let tw = 0
let moved = 0
let a0 = 0
let a1 = 0
let lvl = 0
let yend = 0
let q = 0
${out_init}
foreach j ${jobs}
${set_post}
  op
${read_post}
${set_pre}
  op
${read_pre}
${hold_outputs}
  let moved = 0
${count_moved}
  if moved < ${moved_min}
    echo "error: job $$j: no output moves by ${sw_frac} of Vdd (deck pin_charge)"
  end
${set_edge}
  tran $$&tmax $$&tstop 0 $$&tmax
  let tw = t1
${window}
${select_pin}
  meas tran mqf integ iin_f from=$$&t0 to=$$&tw
  meas tran mqh integ iin_h from=$$&t0 to=$$&tw
  echo "job = $$j"
  echo "tw = $$&tw"
  let q = -mqf
  echo "qf = $$&q"
  let q = -mqh
  echo "qh = $$&q"
${print_outputs}
${bias}
end
.endc
.end
