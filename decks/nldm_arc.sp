* NLDM arc of a 5-input, 1-output cell: the arc pin ramps up then down (pulse), the four side
* inputs sit at the levels that make it control the output, Y drives a grounded load.
* One model load for the whole table: the loop alters the ramp and the load between tran runs.
* Per point, in loop order (ramp outer, load inner):
*   d1/d2  input threshold -> output threshold, first (input rise) / second (input fall) edge
*   s1/s2  output slew-threshold to slew-threshold time of the same edges (sign = direction)
*   y0/y1/y2  Y before the first edge, at the end of each half period (swing completion check)
* tmax is the largest time step (the caller ties it to the shortest ramp, or to the window).
*@meas d1 d2 s1 s2 y0 y1 y2
.lib ${model_lib} ${process}
.temp ${temp}
.option nomod
${netlist}
Vpwr vpwr 0 ${vdd}
Varc arc 0 pulse(0 ${vdd} ${td} 1e-12 1e-12 1e-9 2e-9)
Vs1 s1 0 ${s1}
Vs2 s2 0 ${s2}
Vs3 s3 0 ${s3}
Vs4 s4 0 ${s4}
Xdut ${ports} ${cell}
Cl ${out} 0 1e-15
.control
let vdd = ${vdd}
let td = ${td}
let settle = ${settle}
foreach tr ${ramps}
  foreach cl ${loads}
    alter Cl $$cl
    let ramp = $$tr
    let pw = ramp + settle
    let per = 2 * (pw + ramp)
    let tstop = td + per
    let tmax = ${tmax}
    let tend = tstop - 2 * tmax
    let t1 = td + pw + ramp
    alter @Varc[pulse] = [ 0 $$&vdd $$&td $$&ramp $$&ramp $$&pw $$&per ]
    tran $$&tmax $$&tstop 0 $$&tmax
    meas tran d1 trig v(arc) val=${vin1} rise=1 targ v(${out}) val=${vout1} cross=1
    meas tran d2 trig v(arc) val=${vin2} fall=1 targ v(${out}) val=${vout2} cross=2
    meas tran s1 trig v(${out}) val=${lo1} cross=1 targ v(${out}) val=${hi1} cross=1
    meas tran s2 trig v(${out}) val=${lo2} cross=2 targ v(${out}) val=${hi2} cross=2
    meas tran y0 find v(${out}) at=$$&td
    meas tran y1 find v(${out}) at=$$&t1
    meas tran y2 find v(${out}) at=$$&tend
  end
end
.endc
.end
