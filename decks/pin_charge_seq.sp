* Pin charge of ${cell} (${netlist_name}), a ${kind}: every input pin x state x input edge (${njobs} jobs)
* in one model load. Two copies of the cell, each with its own input sources driven by the same slot
* tables (recapo.cell.sequence; one PWL vector altered into both), so the pin's charge is measured in
* each separately:
*   FREE  Xf: every output loaded with ${cload} F${pull_note};
*   HELD  Xh: every output an ideal source at the level the free copy's output has just before the
*         measured edge (the whole run long: no output of these cells feeds back into it).
* Per job k: the inputs start at their start code (the tran's initial op), a clocked sequence sets the
* state (stored value, clock level, side inputs), and the measured pin ramps linearly from te[k] to
* te[k] + ${tr} s. First tran 0 .. tp[k] (just before te[k]): the free outputs' levels there are yf_o, the held sources are
* set to them; then the full tran 0 .. tl[k] (same sequence, same initial op). yt_o = the free
* output at tl[k]; yq_o = at tq[k] (the caller checks that a moving output had settled: |yt - yq| small
* against its swing). Output o moves if |yt_o - yf_o| >= ${sw_frac} x Vdd; window [te, tw],
* tw = max(te + tr, t80 of the latest moving free output), t80 = first time after te at which the
* output reaches yf + 0.8 (yt - yf) (it ends at yt, so it always does).
* Charge: each input source's current is copied (Fq, gain 1) into an integrating capacitor Cq = ${cq} F
* (Rq = ${rq} Ohm gives it a DC path; Rq Cq is 1e4 times the longest run): v(nq) integrates the
* current with the same companion model as the transistors' charges, so the charge over the window
* is exact at every time point (no sampling of a current that jumps at te). qf, qh = -(v(nq) at tw
* - v(nq) at te) x Cq = charge delivered INTO the pin by its source over the window (C, free and held
* copy).
* Printed per job: job, tw (s); tpre, tfin: the last time point of the first and the full tran (the
* caller checks that each ran to its end); qf, qh; per output sw_o, yf_o, yt_o, yq_o (V); per node n
* of each copy the voltage at the window's start and end: bf_n_s, bf_n_e (free), bh_n_s, bh_n_e (held).
* Nodes: nfi_p / nhi_p inputs, nfo_o / nho_o outputs of the free / held copy. No control vector shares
* a node's or another vector's name (tables are pc_*, the slot tables st/sr/sl/mv/l0).
* Largest time step ${tmax} s (Tr / ${tmax_div}).
*@meas job tw tpre tfin qf qh ${out_meas} ${bias_meas}
.lib ${model_lib} ${process}
.temp ${temp}
.option nomod
${netlist}
Vpwr vdd 0 ${vdd}
${input_sources}
Xf ${ports_free} ${cell}
Xh ${ports_held} ${cell}
${loads}
${pulls}
${held_sources}
${integrators}
.control
* abstol = min(1e-16 A, 1e-4 x the current a 1 fF pin draws on the ramp): the solver's absolute
* current tolerance must be small against the pin's own current (~2e-14 A at 0.2 V over Tr);
* chgtol 1e-18 C and reltol 1e-4 as decks/pin_charge.sp.
option abstol=${abstol} reltol=1e-4 chgtol=1e-18
let vsup = ${vdd}
${job_tables}
let k = 0
let off = 0
let t0 = 0
let t1 = 0
let tstop = 0
let tq = 0
let tmax = ${tmax}
let tw = 0
let lvl = 0
let a1 = 0
let q = 0
let tpre = 0
let tpe = 0
let tfin = 0
${out_init}
while k < ${njobs}
${set_inputs}
${set_pulls}
  let t0 = const.pc_te[k]
  let t1 = t0 + ${tr}
  let tstop = const.pc_tl[k]
  let tq = const.pc_tq[k]
  let tpe = const.pc_tp[k]
  tran $$&tmax $$&tpe 0 $$&tmax
${done_pre}
${read_pre}
  destroy all
${hold_outputs}
  tran $$&tmax $$&tstop 0 $$&tmax
${done_full}
${read_end}
  let tw = t1
${window}
${select_pin}
  echo "job = $$&k"
  echo "tw = $$&tw"
  echo "tpre = $$&tpre"
  echo "tfin = $$&tfin"
  let q = -(mfb - mfa) * ${cq}
  echo "qf = $$&q"
  let q = -(mhb - mha) * ${cq}
  echo "qh = $$&q"
${print_outputs}
${bias}
  destroy all
  let k = k + 1
end
.endc
.end
