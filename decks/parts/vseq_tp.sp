* Time scale of the corner for recapo.liberty.verify_seq: ${cell} (${netlist_name}) with ${cload} F on
* its output and a near-step input (${ramp} s, 0..100 %), each edge its own tran from the DC point
* of its pre-edge level. The window grows x${grow} from ${h0} s (at most ${nsize} sizes, largest
* step window / ${steps}) until the output ends within ${band} of its swing; an edge that never
* does is an error. Printed per edge (rise, then fall of the input): d50 (input 50 % -> output
* 50 % of its own swing, pre-edge to post-edge DC level; last crossing), tq (output 20 -> 80 % of
* that swing, last crossings), h (the window).
* t_p = the slowest of |d50| and tq over both edges (recapo.liberty.verify_seq.tp_ratio).
*@meas d50 tq h
.lib ${model_lib} ${process}
.temp ${temp}
.option nomod ${options}
${netlist}
Vpwr vdd 0 ${vdd}
Vin ${in_node} 0 pwl(0 0 1 0)
Cl ${out_node} 0 ${cload}
Xdut ${ports} ${cell}
.control
let vsup = ${vdd}
compose lva values 0 ${vdd} 0
compose lvb values ${vdd} 0 0
let e = 0
let k = 0
let h = 0
let tmax = 0
let t0 = 0
let t1 = 0
let tstop = 0
let la = 0
let lb = 0
let yp = 0
let ye = 0
let y0 = 0
let v50 = 0
let v20 = 0
let v80 = 0
let done = 0
while e < 2
  let la = const.lva[e]
  let lb = const.lvb[e]
  alter @vin[pwl] = [ 0 $$&lb 1 $$&lb ]
  op
  let yp = v(${out_node})
  destroy all
  let done = 0
  let k = 0
  while k < ${nsize}
    if done < 0.5
      let h = ${h0} * ${grow}^k
      let tmax = h / ${steps}
      let t0 = 10 * tmax
      let t1 = t0 + ${ramp}
      let tstop = t1 + tmax * ceil(h / tmax)
      alter @vin[pwl] = [ 0 $$&la $$&t0 $$&la $$&t1 $$&lb ]
      tran $$&tmax $$&tstop 0 $$&tmax
      let y0 = v(${out_node})[0]
      let ye = v(${out_node})[length(v(${out_node})) - 1]
      if abs(ye - yp) <= ${band} * abs(yp - y0)
        let done = 1
      else
        destroy all
      end
    end
    let k = k + 1
  end
  if done < 0.5
    echo "error: edge $$&e did not settle in the largest window (deck vseq_tp)"
  else
    let v50 = y0 + 0.5 * (yp - y0)
    let v20 = y0 + 0.2 * (yp - y0)
    let v80 = y0 + 0.8 * (yp - y0)
    meas tran p50 when v(${out_node})=$$&v50 cross=LAST
    meas tran p20 when v(${out_node})=$$&v20 cross=LAST
    meas tran p80 when v(${out_node})=$$&v80 cross=LAST
    let d = p50 - t0 - 0.5 * ${ramp}
    let q = abs(p80 - p20)
    echo "d50 = $$&d"
    echo "tq = $$&q"
    echo "h = $$&h"
    destroy all
  end
  let e = e + 1
end
.endc
.end
