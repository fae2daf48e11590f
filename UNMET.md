# Figures not yet met

One row each. CI prints this file. No release is cut while it has a row.

| figure | goal | measured | issue |
|---|---|---|---|
| charge_check.op_cgg_vs_dQg | op-point cgg equals dQg/dVg of the charge sweep within the numerical bound (recapo.charge_check) at every grid point, tt 25 C | worst +0.0174 fF (3.13 % of intrinsic) nfet_01v8 W0.65 [cv daf4f0ed5bb8, qg 4a9f3a95e1c6]; +0.0401 fF (4.02 %) pfet_01v8_hvt W1 [cv 376f307a12f7, qg 445280612800]; only where drain current flows | 2 |
| charge_check.op_cgg_vs_transient | op-point total Cgg equals the transient gate-current Cgg within 0.5 % + 0.002 fF, tt 25 C | -1.98 % nfet_01v8 [ramp 0a12bfaa489a]; -3.48 % pfet_01v8_hvt [ramp 9d6ed173f479] (the charge-based LUT cgg_q meets it: -0.05 %, -0.07 %) | 2 |
| signoff.sta_path.tt_025C_0v20 | OpenSTA reports a finite path through sky130_fd_sc_hd__a221oi_1 in samples/recapo_hd__tt_025C_0v20.lib with tests/cases/a221oi_1_top.v | "No paths found": a221oi_1 is not functional at 0.2 V, tt 25 C (truth_table 2484fb2bd54b: all inputs low gives Y = 0.0732 V = 36.6 % of Vdd), so the sample marks it dont_use with no function and no timing arcs; Vmin tt 25 C = 0.325 V [truth_vmin 9f82ae2692a9] | 2 |
