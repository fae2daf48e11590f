* Gate charge of one device: nested dc sweep Vgs (inner, ${step} V steps) x Vds (outer, ${dstep} V steps), Vbs = ${vbs}.
* Polarity sign ${sgn}: for a pfet every bias is applied negated (axes |Vgs|, |Vds|); qg then comes out
* negative and the caller negates it. BSIM4's qg is the intrinsic gate charge (no overlap charge).
* Columns of qg.dat (x,y pairs): qg v(g) v(d).
*@data qg.dat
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
save @m.xm1.msky130_fd_pr__${device}[qg] v(g) v(d)
dc Vg ${vgmin} ${vgmax} ${step} Vd 0 ${vdmax} ${dstep}
wrdata qg.dat @m.xm1.msky130_fd_pr__${device}[qg] v(g) v(d)
.endc
.end
