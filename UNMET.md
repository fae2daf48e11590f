# Figures not yet met

One row each. CI prints this file. No release is cut while it has a row.

| figure | goal | measured | issue |
|---|---|---|---|
| charge_check.op_cgg_vs_dQg | op-point cgg equals dQg/dVg of the charge sweep within the numerical bound (recapo.charge_check) at every grid point, tt 25 C | worst +0.0174 fF (3.13 % of intrinsic) nfet_01v8 W0.65 [cv daf4f0ed5bb8, qg 4a9f3a95e1c6]; +0.0401 fF (4.02 %) pfet_01v8_hvt W1 [cv 376f307a12f7, qg 445280612800]; +0.0126 fF (3.53 %) nfet_01v8 W0.42 [cv bbcb11efe8d2, qg f55f32b7e721]; +0.0226 fF (5.40 %) pfet_01v8_hvt W0.42 [cv c7f0cd4136d4, qg f6e4208003c0]; only where drain current flows | 2 |
| charge_check.op_cgg_vs_transient | op-point total Cgg equals the transient gate-current Cgg within 0.5 % + 0.002 fF, tt 25 C | -1.98 % nfet_01v8 W0.65 [ramp 0a12bfaa489a]; -3.48 % pfet_01v8_hvt W1 [ramp 9d6ed173f479]; -2.23 % nfet_01v8 W0.42 [ramp 7ec763ba8682]; -4.67 % pfet_01v8_hvt W0.42 [ramp 1f7af10cfa80] (the charge-based LUT cgg_q meets it: -0.05 .. -0.07 %) | 2 |
| signoff.yosys_map.tt_025C_0v20 | Yosys maps tests/cases/map_top.v with abc -liberty samples/recapo_hd__tt_025C_0v20.lib (no `$_` cell left) and OpenSTA times the mapped design | only sky130_fd_sc_hd__inv_1 works at 0.2 V, tt 25 C. The other six have an output between 20 % and 80 % of Vdd at some code (worst code per cell: a221oi_1 Y at 36.6 % [c6b8b9272fc8]; nor3_4 Y at 33.1 % [765a42616d1d]; clkbuf_8 X at 78.4 % [06bd6832dded]; mux2i_2 Y at 45.3 % [d6108ab4ab4c]; fa_1 COUT at 50.8 % [3e3728d3d522]; nand2_1 Y at 70.3 % [85eadc77ffc4]; Vmin tt 25 C 0.225-0.325 V, reports/truth.json), so the sample marks them dont_use with no function and no arcs; abc has no 2-input gate and cannot map. OpenSTA times an inverter chain there instead (met) | 5 |
| shipped.median.fa_1.tt_025C_1v80 | median abs error of capacitance, rise_capacitance, fall_capacitance of every input pin against the kit's shipped Liberty <= 25 % (schematic netlist) | 39.46 % over 9 values, max 43.21 %, ours low on every pin (capacitance A -42 %, B -39 %, CIN -39 %) [pincap da928edf5fe5]. Cause measured: the schematic has no wiring, and fa_1 routes each input to 8 gates across the cell; Magic finds 3.07 / 2.66 / 2.17 fF on A / B / CIN, and the same bench on the extracted netlist gives 10.2 % at tt_025C_1v80 [pincap aa42b9816d3b] | 5 |
| shipped.median.fa_1.ss_100C_1v60 | median abs error of capacitance, rise_capacitance, fall_capacitance of every input pin against the kit's shipped Liberty <= 25 % (schematic netlist) | 39.85 % over 9 values, max 43.53 %, ours low on every pin (capacitance A -43 %, B -39 %, CIN -40 %) [pincap 84dcfcedc026]. Cause measured: the schematic has no wiring, and fa_1 routes each input to 8 gates across the cell; Magic finds 3.07 / 2.66 / 2.17 fF on A / B / CIN, and the same bench on the extracted netlist gives 10.2 % at tt_025C_1v80 [pincap aa42b9816d3b] | 5 |
| shipped.median.fa_1.ff_n40C_1v95 | median abs error of capacitance, rise_capacitance, fall_capacitance of every input pin against the kit's shipped Liberty <= 25 % (schematic netlist) | 39.87 % over 9 values, max 43.45 %, ours low on every pin (capacitance A -42 %, B -39 %, CIN -39 %) [pincap eb1235f4d42a]. Cause measured: the schematic has no wiring, and fa_1 routes each input to 8 gates across the cell; Magic finds 3.07 / 2.66 / 2.17 fF on A / B / CIN, and the same bench on the extracted netlist gives 10.2 % at tt_025C_1v80 [pincap aa42b9816d3b] | 5 |
