* Gate charge by transient: slow linear ramp of |Vgs| 0 -> ${vmax} V in ${tramp} s on three copies of one
* device held at |Vds| = ${vd1}, ${vd2}, ${vd3} V (Vbs = 0). The gate current of each copy is dQg_total/dt
* (intrinsic + overlap charge), so Cgg_total = i_gate / (dVg/dt). Gear-2 integration: the current is a
* backward difference of the charge, with no trapezoidal ringing.
* Polarity sign ${sgn}: for a pfet every bias is applied negated (axes |Vgs|, |Vds|).
* Columns of ramp.dat (x,y pairs; x = time): i(vg1) i(vg2) i(vg3) v(g).
*@data ramp.dat
.lib ${model_lib} ${process}
.temp ${temp}
.option nomod method=gear maxord=2 reltol=1e-6 abstol=1e-15 vntol=1e-9 chgtol=1e-22
Vg g 0 pwl(0 0 ${tdelay} 0 ${tend_ramp} ${vmax} ${tstop} ${vmax})
Eg gx 0 g 0 ${sgn}
Vg1 gx g1 0
Vg2 gx g2 0
Vg3 gx g3 0
Vd1 d1 0 ${vd1_signed}
Vd2 d2 0 ${vd2_signed}
Vd3 d3 0 ${vd3_signed}
Xm1 d1 g1 0 0 sky130_fd_pr__${device} w=${w} l=${l}
Xm2 d2 g2 0 0 sky130_fd_pr__${device} w=${w} l=${l}
Xm3 d3 g3 0 0 sky130_fd_pr__${device} w=${w} l=${l}
.control
save i(vg1) i(vg2) i(vg3) v(g)
tran ${tstep} ${tstop} 0 ${tstep}
wrdata ramp.dat i(vg1) i(vg2) i(vg3) v(g)
.endc
.end
