* A deck that cannot converge: an ideal 5 V source across a diode with emission coefficient 0.01.
* The diode current exp(5/(0.01*Vt)) is beyond floating point, so Newton, gmin stepping and source
* stepping all fail. The runner must raise SimError naming this deck and cache nothing.
*@meas va
V1 a 0 5
D1 a 0 dbad
.model dbad d is=1e-30 n=0.01 rs=0
.control
op
let va = v(a)
print va
.endc
.end
