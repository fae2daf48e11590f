* FO4 inverter rise/fall bench for the Wp/Wn ratio solver (CMOS Digital Cells and VLSI Circuits Design for Ultra-Low Voltage Operation, sections 3.2 and 3.3.1.1).
* Ideal source -> fixed two-inverter buffer (each Wn=${wbn}, Wp=${wbp} um) -> DUT (Wn=${wn},
* Wp=${wp} um, L=${l} um) -> four identical copies of the DUT in parallel (FO4).
* The buffer is n-heavy so that it reaches both rails at 0.2 V, where pfet_01v8 is far stronger
* than nfet_01v8 (see recapo.ratio).
* Supply ${vdd} V, ${process}, ${temp} C. Slew thresholds ${lo_pct}/${hi_pct} % of vdd, used for the DUT
* output (trise, tfall) and, to show what the fixed stage delivers, its input (tin_rise, tin_fall).
*
* Time scale: the source waveform is written in units of tunit (held on node ntu, so the control
* loop can change it without reparsing). The half period is 200 tunit; each edge of the ideal
* source is 1 tunit (the buffer then shapes the DUT input). Starting at tunit=${tu0} s, tunit grows by
* ${tu_grow}x until the DUT output sits within ${rail_pct} % of each rail at the end of every
* half period AND the DUT input sits within ${rail_pct} % of each rail at the same instants;
* at most ${ntries} tries. If no try settles, no trise/tfall is printed and the runner fails this
* deck by name (no default). If on the last try the DUT input itself is off a rail, the bench
* (not the DUT) failed: the deck says so with its own mark, and va_lo0/va_hi/va_lo1 (the DUT
* input levels) are not printed, so that is an error, never a finding.
* The diffusion areas are 0, as in the kit's sky130_fd_sc_hd cell netlists.
*@meas va_lo0 va_hi va_lo1 trise tfall tin_rise tin_fall tu_used vy_hi0 vy_lo vy_hi1 tries
.lib ${model_lib} ${process}
.temp ${temp}
.option nomod
.param vdd=${vdd} lp=${l}

.subckt rinv a y vdd wn=1 wp=1
Xn y a 0 0 sky130_fd_pr__nfet_01v8 w={wn} l={lp}
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={lp}
.ends

Vdd vdd 0 {vdd}
Vtu ntu 0 ${tu0}
* x = time in units of tunit; input rises at x=200, falls at x=400, run ends at x=600
Bin in 0 V = {vdd} * (min(max(time/v(ntu) - 200, 0), 1) - min(max(time/v(ntu) - 400, 0), 1))

* fixed-size buffer (independent of the DUT size)
Xb1 in b1 vdd rinv wn=${wbn} wp=${wbp}
Xb2 b1 a vdd rinv wn=${wbn} wp=${wbp}
* cell under test
Xdut a y vdd rinv wn=${wn} wp=${wp}
* FO4: four identical copies of the DUT
Xl1 y z1 vdd rinv wn=${wn} wp=${wp}
Xl2 y z2 vdd rinv wn=${wn} wp=${wp}
Xl3 y z3 vdd rinv wn=${wn} wp=${wp}
Xl4 y z4 vdd rinv wn=${wn} wp=${wp}

.control
set noaskquit
let tunit = ${tu0}
let k = 0
let ok = 0
let vlo = ${lo_pct} / 100 * ${vdd}
let vhi = ${hi_pct} / 100 * ${vdd}
let band = ${rail_pct} / 100 * ${vdd}
while k < ${ntries}
  let k = k + 1
  alter vtu dc = $$&tunit
  let tstop = 600 * tunit
  let tmax = tunit / 10
  let t_hi0 = 199.5 * tunit
  let t_lo = 399.5 * tunit
  let t_hi1 = 599.5 * tunit
  tran $$&tmax $$&tstop 0 $$&tmax
  meas tran yh0 find v(y) at=$$&t_hi0
  meas tran yl find v(y) at=$$&t_lo
  meas tran yh1 find v(y) at=$$&t_hi1
  meas tran ya_lo0 find v(a) at=$$&t_hi0
  meas tran ya_hi find v(a) at=$$&t_lo
  meas tran ya_lo find v(a) at=$$&t_hi1
  let a_ok = (ya_lo0 lt band) and (ya_hi gt ${vdd} - band) and (ya_lo lt band)
  if (yh0 > ${vdd} - band) & (yl < band) & (yh1 > ${vdd} - band) & a_ok
    let ok = 1
    break
  end
  let tunit = tunit * ${tu_grow}
end
* DUT input levels of the last try (the bench check): printed only when they are on the rails
if a_ok
  let va_lo0 = ya_lo0
  let va_hi = ya_hi
  let va_lo1 = ya_lo
  print va_lo0
  print va_hi
  print va_lo1
else
  echo "ratio_fo4: bench failure: DUT input did not reach both rails (low $$&ya_lo0 V, high $$&ya_hi V, low $$&ya_lo V; band $$&band V)"
end
if ok
  meas tran tf_ trig v(y) val=$$&vhi fall=1 targ v(y) val=$$&vlo fall=1
  meas tran tr_ trig v(y) val=$$&vlo rise=1 targ v(y) val=$$&vhi rise=1
  meas tran tif_ trig v(a) val=$$&vhi fall=1 targ v(a) val=$$&vlo fall=1
  meas tran tir_ trig v(a) val=$$&vlo rise=1 targ v(a) val=$$&vhi rise=1
  let tfall = tf_
  let trise = tr_
  let tin_fall = tif_
  let tin_rise = tir_
  let tu_used = tunit
  let vy_hi0 = yh0
  let vy_lo = yl
  let vy_hi1 = yh1
  let tries = k
  print trise
  print tfall
  print tin_rise
  print tin_fall
  print tu_used
  print vy_hi0
  print vy_lo
  print vy_hi1
  print tries
else
  echo "ratio_fo4: DUT output did not reach both rails within ${ntries} tries (last tunit = $$&tunit s)"
end
.endc
.end
