* Delay tables of ${cell} (${netlist_name}), a ${kind}: ${njobs} points (jobs), each its own tran from
* the DC operating point of its start code; a clocked sequence (recapo.cell.sequence.prepare) sets
* the stored value and the side inputs, every phase settled, then the measured input makes its edge.
* Every input follows its slot tables; output o carries cl_o[k] F${pull_note}.
* Per job, with the output's own levels y0 (at the measured edge's start, tm0) and y1 (at the end):
*   mode 0 (a driven output edge): nd = input threshold time tref -> the output's last crossing of
*     y0 + fo (y1 - y0); ns = its last crossings of the slew fractions fl -> fh (signed);
*   mode 1 (three_state_disable): nd = tref -> the last time the driver's current i(vamm_o) falls
*     to ${disable_frac} of its value at tm0; ns = 0.
*   ny0, ny1: y0 and y1 (V); ni0, ni1: the driver's current at tm0 and at the end tend[k] (two
*   steps before tlen[k]) (A); nz: the
*   output at 3/4 of the window after the ramp (the caller checks that it had settled).
* Largest time step tmax[k]; the run lasts tlen[k].
*@meas nd ns ny0 ny1 ni0 ni1 nz
.lib ${model_lib} ${process}
.temp ${temp}
.option nomod reltol=${reltol}
${netlist}
Vpwr vdd 0 ${vdd}
${input_sources}
Xdut ${ports} ${cell}
${outputs}
.control
${job_tables}
let vsup = ${vdd}
let k = 0
let off = 0
let tq = 0
let tstop = 0
let tm = 0
let lvl = 0
let c = 0
let v = 0
while k < ${njobs}
${set_inputs}
${set_outputs}
  let tstop = const.tlen[k]
  let tq = const.tmax[k]
  tran $$&tq $$&tstop 0 $$&tq
  let tm = const.tm0[k]
  let yout = 0 * time
  let iout = 0 * time
${sum_outputs}
  meas tran ny0 find yout at=$$&tm
  let tq = const.tend[k]
  meas tran ny1 find yout at=$$&tq
  meas tran ni0 find iout at=$$&tm
  meas tran ni1 find iout at=$$&tq
  let tq = const.tz[k]
  meas tran nz find yout at=$$&tq
  let tq = const.tref[k]
  if const.mode[k] < 0.5
    let lvl = ny0 + const.fo[k] * (ny1 - ny0)
    meas tran nx when yout=$$&lvl cross=LAST
    let nd = nx - tq
    let lvl = ny0 + const.fl[k] * (ny1 - ny0)
    meas tran nlo when yout=$$&lvl cross=LAST
    let lvl = ny0 + const.fh[k] * (ny1 - ny0)
    meas tran nhi when yout=$$&lvl cross=LAST
    let ns = nhi - nlo
  else
    let lvl = ${disable_frac} * ni0
    meas tran nx when iout=$$&lvl cross=LAST
    let nd = nx - tq
    let ns = 0
  end
  echo "nd = $$&nd"
  echo "ns = $$&ns"
  destroy all
  let k = k + 1
end
.endc
.end
