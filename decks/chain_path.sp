* Timed path ${design} (${chain_file}) at one corner: ${nstages} stages in series, on every
* stage-to-stage net one series R from the driver pin to the load pin with C/2 at each end (the
* SPEF's R and C of this corner's RC pair), side inputs tied to the rails, ${cload} F on the
* chain output (the SDC's set_load). One model load: both input edges, each its own tran whose
* initial op is the DC steady state with the input at its pre-edge level. The input ramps linearly
* 0..100 % in ${ramp} s (the SDC's input transition x slew derate / slew threshold span) from t0.
* The window after the ramp grows x${grow} from ${h0} s (at most ${nsteps} sizes) until the chain
* output ends within ${done_frac} of its own DC swing from its post-edge level; an edge that
* never does is an error (the windows of one edge stay in memory until the edge is measured:
* `destroy all` would also free the levels read at the ops). Per edge (rise row first, then fall), printed:
*   edge (0 rise, 1 fall), h (window used), yf/yt (output DC levels before/after, V),
*   ny0 (output at t0, V), tin (input threshold crossing, s), and per measured node t_<node>
*   (its last threshold crossing, s): every wire's driver end (_d) and load end (_l) and the
*   chain output.
*@meas edge h yf yt ny0 tin ${node_meas}
.lib ${model_lib} ${process}
.temp ${temp}
.option nomod
${subckts}
Vpwr vdd 0 ${vdd}
Vin ${in_node} 0 pwl(0 0 1 0)
${stages}
${wires}
Cload ${out_node} 0 ${cload}
.control
let vsup = ${vdd}
compose lv0 values ${lv0}
compose lv1 values ${lv1}
compose vin values ${vin}
${node_tables}
let tr = ${ramp}
let t0 = tr
let t1 = t0 + tr
let h = 0
let tstop = 0
let tmax = 0
let a0 = 0
let a1 = 0
let vth = 0
let yf = 0
let yt = 0
let yend = 0
let done = 0
let j = 0
let k = 0
while k < 2
  let a0 = const.lv0[k]
  let a1 = const.lv1[k]
  alter @Vin[pwl] = [ 0 $$&a1 1 $$&a1 ]
  op
  let yt = v(${out_node})
  alter @Vin[pwl] = [ 0 $$&a0 1 $$&a0 ]
  op
  let yf = v(${out_node})
  let done = 0
  let j = 0
  while j < ${nsteps}
    if done < 0.5
      let h = ${h0} * ${grow}^j
      let tstop = t1 + h
      let tmax = tr / ${tmax_div}
      if tstop / ${steps} < tmax
        let tmax = tstop / ${steps}
      end
      alter @Vin[pwl] = [ 0 $$&a0 $$&t0 $$&a0 $$&t1 $$&a1 $$&tstop $$&a1 ]
      tran $$&tmax $$&tstop 0 $$&tmax
      let yend = v(${out_node})[length(v(${out_node})) - 1]
      let done = 1
      if abs(yend - yt) > ${done_frac} * abs(yt - yf)
        let done = 0
      end
    end
    let j = j + 1
  end
  if done < 0.5
    echo "error: edge $$&k: the chain output did not settle within the largest window (deck chain_path)"
  end
  let vth = const.vin[k]
  meas tran tin when v(${in_node})=$$&vth cross=1
  meas tran ny0 find v(${out_node}) at=$$&t0
${measure}
  echo "edge = $$&k"
  echo "h = $$&h"
  echo "yf = $$&yf"
  echo "yt = $$&yt"
  destroy all
  let k = k + 1
end
.endc
.end
