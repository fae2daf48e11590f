* Gate part of the pin charge of ${cell} (${netlist_name}), estimated without a transient: the cell's
* ${ndev} input-gated transistors, every terminal forced by an ideal source (no DC solution of the
* cell is needed), one op per row: ${ncases} cases (every pin, state and edge of the pin-charge result
* [${pincap_deck}]) x (2 + ${nseg}) points on the straight line from the held run's window-start
* (pa_<node>) to its window-end (pz_<node>) node voltages, body pins included: lam = 0 (start),
* 1 (end), then the midpoints (im - 1.5) / ${nseg}, im = 2 .. ${nseg} + 1. Printed per
* row and transistor d: c_d_q = BSIM4 qg (intrinsic gate charge, C, n-equivalent frame), c_d_g, c_d_d,
* c_d_s, c_d_b = BSIM4 cgg, cgd, cgs, cgb (F, ngspice's signs: dQg/dVx; cgd/cgs in the device's
* own orientation, the caller orients them); once: ov_d_s, ov_d_d, ov_d_b = cgso, cgdo, cgbo.
* Nodes: n_<node> forced by vq_<node>; tables pa_<node>, pz_<node> (V per case, plus ${voff} V: compose
* reads "1.8 -0.3" as the one value 1.5, so no table value is negative).
*@meas row ${cap_meas}
*@meas ${ov_meas}
.lib ${model_lib} ${process}
.temp ${temp}
.option nomod
${sources}
${devices}
.control
${tables}
let r = 0
let ic = 0
let im = 0
let lam = 0
let v = 0
let x = 0
op
${print_overlaps}
destroy all
while ic < ${ncases}
  let im = 0
  while im < ${nper}
    let lam = (im - 1.5) / ${nseg}
    if im < 0.5
      let lam = 0
    end
    if (im > 0.5) & (im < 1.5)
      let lam = 1
    end
${set_nodes}
    op
    echo "row = $$&r"
${print_caps}
    destroy all
    let im = im + 1
    let r = r + 1
  end
  let ic = ic + 1
end
.endc
.end
