* Op-point gate capacitances of one device: nested dc sweep Vgs (inner) x Vds (outer), Vbs = ${vbs}.
* Polarity sign ${sgn}: for a pfet every bias is applied negated so that the sweep axes stay
* |Vgs|, |Vds| (source at ground, body at ${vbs_signed} V).
* Columns of cv.dat (wrdata writes x,y pairs; x is the inner sweep value): cgg cgs cgd cgb cgso cgdo cgbo v(g) v(d).
*@data cv.dat
.lib ${model_lib} ${process}
.temp ${temp}
.option nomod
Vg g 0 0
Vd d 0 0
Vb b 0 ${vbs_signed}
Eg gx 0 g 0 ${sgn}
Ed dx 0 d 0 ${sgn}
Xm1 dx gx 0 b sky130_fd_pr__${device} w=${w} l=${l}
.control
save @m.xm1.msky130_fd_pr__${device}[cgg] @m.xm1.msky130_fd_pr__${device}[cgs] @m.xm1.msky130_fd_pr__${device}[cgd] @m.xm1.msky130_fd_pr__${device}[cgb] @m.xm1.msky130_fd_pr__${device}[cgso] @m.xm1.msky130_fd_pr__${device}[cgdo] @m.xm1.msky130_fd_pr__${device}[cgbo] v(g) v(d)
dc Vg ${vgmin} ${vgmax} ${step} Vd 0 ${vdmax} ${step}
wrdata cv.dat @m.xm1.msky130_fd_pr__${device}[cgg] @m.xm1.msky130_fd_pr__${device}[cgs] @m.xm1.msky130_fd_pr__${device}[cgd] @m.xm1.msky130_fd_pr__${device}[cgb] @m.xm1.msky130_fd_pr__${device}[cgso] @m.xm1.msky130_fd_pr__${device}[cgdo] @m.xm1.msky130_fd_pr__${device}[cgbo] v(g) v(d)
.endc
.end
