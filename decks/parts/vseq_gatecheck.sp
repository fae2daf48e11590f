* Gate check of decks/seq_verify.sp's constraint pass parts and pulse clip (tests/test_verify_seq.py):
* Q is an ideal PWL source (node ${out}), and P (node in_p) a pulse built by the same slot and clip
* parts, so every verdict and every threshold crossing is known in advance. Per job: the slots of
* Q and P, the pass part's inputs (st, x, lim, qx, vo, tr0, dmul, tse) and the window (ts, tm).
* Printed per job: ok and dl from the pass part ${pass_name}, wp the width between P's two
* crossings of ${vp} V, pk P's highest level.
*@meas ok dl wp pk
Vs_q ${out} 0 pwl(0 0 1 0)
Rq ${out} 0 1k
Vs_p in_p 0 pwl(0 0 1 0)
Rp in_p 0 1k
.control
let vsup = ${vdd}
${tables}
${lets}
let j = 0
while j < ${njobs}
  let x = const.jv_x[j]
  let st = const.jv_st[j]
  let lim = const.jv_lim[j]
  let qx = const.jv_qx[j]
  let vo = const.jv_vo[j]
  let tr0 = const.jv_tr[j]
  let dmul = const.jv_dm[j]
  let tse = const.jv_te[j]
  let tstop = const.jv_ts[j]
  let tmax = const.jv_tm[j]
${pwl}
  tran $$&tmax $$&tstop 0 $$&tmax
${pass}
  echo "ok = $$&ok"
  echo "dl = $$&dl"
  meas tran pa when v(in_p)=${vp} cross=1
  meas tran pb when v(in_p)=${vp} cross=2
  let wp = pb - pa
  echo "wp = $$&wp"
  meas tran pk max v(in_p)
  destroy all
  let j = j + 1
end
.endc
.end
