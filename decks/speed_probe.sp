* Speed probe of ${cell} (${netlist_name}): the time scale of the cell at this corner.
* For every job (input pin, side state, input edge; ${njobs} jobs) the input makes one linear ramp of
* H / ${ramp_div} from the DC steady state of its pre-edge code, every output loaded with ${cload} F.
* The window H grows x${grow} from ${h0} s (at most ${nsteps} sizes) until every output that the
* edge moves (by >= ${sw_frac} of Vdd between the pre- and post-edge DC levels) ends within
* ${done_frac} of its own swing from its post-edge level; an edge that never does is an error.
* A job that moves no output runs one window (recapo.cell.speed decides whether that is an error).
* Printed per job: job, h (the window that completed); per output o: sw_o (1 if it moves),
* d_o (input 50 % -> output 50 % of its own swing, s), s_o (output 20 -> 80 % of its own swing,
* s), yf_o / yt_o (pre- and post-edge DC levels, V). Outputs that do not move print 0.
*@meas job h ${out_meas}
.lib ${model_lib} ${process}
.temp ${temp}
.option nomod
${netlist}
Vpwr vdd 0 ${vdd}
${input_sources}
Xdut ${ports} ${cell}
${loads}
.control
let vsup = ${vdd}
${job_tables}
let h = 0
let tr = 0
let t0 = 0
let t1 = 0
let tstop = 0
let tmax = 0
let done = 0
let moved = 0
let k = 0
let a0 = 0
let a1 = 0
let lvl = 0
let yend = 0
${out_init}
foreach j ${jobs}
${set_post}
  op
${read_post}
${set_pre}
  op
${read_pre}
  let moved = 0
${count_moved}
  let done = 0
  let k = 0
  while k < ${nsteps}
    if done < 0.5
      let h = ${h0} * ${grow}^k
      let tr = h / ${ramp_div}
      let t0 = tr
      let t1 = t0 + tr
      let tstop = t1 + h
      let tmax = h / ${steps_per_window}
${set_edge}
      tran $$&tmax $$&tstop 0 $$&tmax
      let done = 1
${check_done}
    end
    let k = k + 1
  end
  if done < 0.5
    echo "error: job $$j: an output did not complete within the largest window (deck speed_probe)"
  end
${measure}
  echo "job = $$j"
  echo "h = $$&h"
${print_outputs}
end
.endc
.end
