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
| shipped_tables.median.a221oi_1.cell_fall.ss_100C_1v60 | median abs error of cell_fall against the kit's shipped Liberty (interpolated at our index points) <= 25 % over every arc and point (schematic netlist) | 30.763 % over 600 points (signed median -30.763 %), worst -57.893 % at C1->Y:negative_unate 1.5 ns 0.0018 pF; ss_100C_1v60/tt_025C_1v80 scaling ours over shipped 0.7931 [samples/recapo_hd__ss_100C_1v60.lib, nldm 929324f49686, ns, pF]. Cause measured: the same tables meet the bound at tt_025C_1v80, and from tt to this corner our tables slow down less than the shipped ones (scaling above < 1): the spread of the corner models we run is narrower than the shipped library's | 6 |
| shipped_tables.median.a221oi_1.fall_transition.ss_100C_1v60 | median abs error of fall_transition against the kit's shipped Liberty (interpolated at our index points) <= 25 % over every arc and point (schematic netlist) | 27.366 % over 600 points (signed median -27.366 %), worst -48.795 % at B1->Y:negative_unate 0.04356 ns 0.0018 pF; ss_100C_1v60/tt_025C_1v80 scaling ours over shipped 0.7881 [samples/recapo_hd__ss_100C_1v60.lib, nldm 929324f49686, ns, pF]. Cause measured: the same tables meet the bound at tt_025C_1v80, and from tt to this corner our tables slow down less than the shipped ones (scaling above < 1): the spread of the corner models we run is narrower than the shipped library's | 6 |
| shipped_tables.median.a221oi_1.cell_rise.ff_n40C_1v95 | median abs error of cell_rise against the kit's shipped Liberty (interpolated at our index points) <= 25 % over every arc and point (schematic netlist) | 25.678 % over 600 points (signed median 25.678 %), worst 101.287 % at C1->Y:negative_unate 0.0062 ns 0.002 pF; ff_n40C_1v95/tt_025C_1v80 scaling ours over shipped 1.3256 [samples/recapo_hd__ff_n40C_1v95.lib, nldm 435705e97430, ns, pF]. Cause measured: the same tables meet the bound at tt_025C_1v80, and from tt to this corner our tables speed up less than the shipped ones (scaling above > 1): the spread of the corner models we run is narrower than the shipped library's | 6 |
| shipped_tables.median.a221oi_1.rise_transition.ff_n40C_1v95 | median abs error of rise_transition against the kit's shipped Liberty (interpolated at our index points) <= 25 % over every arc and point (schematic netlist) | 31.009 % over 600 points (signed median 31.009 %), worst 74.752 % at C1->Y:negative_unate 0.0062 ns 0.05566 pF; ff_n40C_1v95/tt_025C_1v80 scaling ours over shipped 1.3889 [samples/recapo_hd__ff_n40C_1v95.lib, nldm 435705e97430, ns, pF]. Cause measured: the same tables meet the bound at tt_025C_1v80, and from tt to this corner our tables speed up less than the shipped ones (scaling above > 1): the spread of the corner models we run is narrower than the shipped library's | 6 |
| shipped_tables.median.nor3_4.cell_rise.ss_100C_1v60 | median abs error of cell_rise against the kit's shipped Liberty (interpolated at our index points) <= 25 % over every arc and point (schematic netlist) | 25.081 % over 360 points (signed median -25.081 %), worst -40.265 % at B->Y:negative_unate 0.015 ns 0.0075 pF; ss_100C_1v60/tt_025C_1v80 scaling ours over shipped 0.8826 [samples/recapo_hd__ss_100C_1v60.lib, nldm 64d2cb7bed6f, ns, pF]. Cause measured: the same tables meet the bound at tt_025C_1v80, and from tt to this corner our tables slow down less than the shipped ones (scaling above < 1): the spread of the corner models we run is narrower than the shipped library's | 6 |
| shipped_tables.median.nor3_4.rise_transition.ss_100C_1v60 | median abs error of rise_transition against the kit's shipped Liberty (interpolated at our index points) <= 25 % over every arc and point (schematic netlist) | 27.689 % over 360 points (signed median -27.689 %), worst -39.182 % at C->Y:negative_unate 0.1275 ns 0.0075 pF; ss_100C_1v60/tt_025C_1v80 scaling ours over shipped 0.8804 [samples/recapo_hd__ss_100C_1v60.lib, nldm 64d2cb7bed6f, ns, pF]. Cause measured: the same tables meet the bound at tt_025C_1v80, and from tt to this corner our tables slow down less than the shipped ones (scaling above < 1): the spread of the corner models we run is narrower than the shipped library's | 6 |
| shipped_tables.median.clkbuf_8.cell_rise.ss_100C_1v60 | median abs error of cell_rise against the kit's shipped Liberty (interpolated at our index points) <= 25 % over every arc and point (schematic netlist) | 25.389 % over 120 points (signed median -25.389 %), worst -32.863 % at A->X:positive_unate 0.015 ns 0.0031 pF; ss_100C_1v60/tt_025C_1v80 scaling ours over shipped 0.9035 [samples/recapo_hd__ss_100C_1v60.lib, nldm 3fb6ce59941e, ns, pF]. Cause measured: the same tables meet the bound at tt_025C_1v80, and from tt to this corner our tables slow down less than the shipped ones (scaling above < 1): the spread of the corner models we run is narrower than the shipped library's | 6 |
| shipped_tables.median.clkbuf_8.rise_transition.ss_100C_1v60 | median abs error of rise_transition against the kit's shipped Liberty (interpolated at our index points) <= 25 % over every arc and point (schematic netlist) | 29.917 % over 120 points (signed median -29.917 %), worst -41.554 % at A->X:positive_unate 0.015 ns 0.0031 pF; ss_100C_1v60/tt_025C_1v80 scaling ours over shipped 0.8925 [samples/recapo_hd__ss_100C_1v60.lib, nldm 3fb6ce59941e, ns, pF]. Cause measured: the same tables meet the bound at tt_025C_1v80, and from tt to this corner our tables slow down less than the shipped ones (scaling above < 1): the spread of the corner models we run is narrower than the shipped library's | 6 |
| shipped_tables.median.mux2i_2.cell_rise.ss_100C_1v60 | median abs error of cell_rise against the kit's shipped Liberty (interpolated at our index points) <= 25 % over every arc and point (schematic netlist) | 27.29 % over 480 points (signed median -27.29 %), worst -44.761 % at S->Y:negative_unate 0.015 ns 0.0037 pF; ss_100C_1v60/tt_025C_1v80 scaling ours over shipped 0.9077 [samples/recapo_hd__ss_100C_1v60.lib, nldm 2db6a1613b2e, ns, pF]. Cause measured: the same tables meet the bound at tt_025C_1v80, and from tt to this corner our tables slow down less than the shipped ones (scaling above < 1): the spread of the corner models we run is narrower than the shipped library's | 6 |
| shipped_tables.median.mux2i_2.cell_fall.ss_100C_1v60 | median abs error of cell_fall against the kit's shipped Liberty (interpolated at our index points) <= 25 % over every arc and point (schematic netlist) | 28.653 % over 480 points (signed median -28.653 %), worst -45.285 % at A0->Y:negative_unate 0.015 ns 0.0037 pF; ss_100C_1v60/tt_025C_1v80 scaling ours over shipped 0.8061 [samples/recapo_hd__ss_100C_1v60.lib, nldm 2db6a1613b2e, ns, pF]. Cause measured: the same tables meet the bound at tt_025C_1v80, and from tt to this corner our tables slow down less than the shipped ones (scaling above < 1): the spread of the corner models we run is narrower than the shipped library's | 6 |
| shipped_tables.median.mux2i_2.rise_transition.ss_100C_1v60 | median abs error of rise_transition against the kit's shipped Liberty (interpolated at our index points) <= 25 % over every arc and point (schematic netlist) | 28.431 % over 480 points (signed median -28.431 %), worst -47.147 % at S->Y:negative_unate 0.015 ns 0.0037 pF; ss_100C_1v60/tt_025C_1v80 scaling ours over shipped 0.9152 [samples/recapo_hd__ss_100C_1v60.lib, nldm 2db6a1613b2e, ns, pF]. Cause measured: the same tables meet the bound at tt_025C_1v80, and from tt to this corner our tables slow down less than the shipped ones (scaling above < 1): the spread of the corner models we run is narrower than the shipped library's | 6 |
| shipped_tables.median.mux2i_2.fall_transition.ss_100C_1v60 | median abs error of fall_transition against the kit's shipped Liberty (interpolated at our index points) <= 25 % over every arc and point (schematic netlist) | 31.047 % over 480 points (signed median -31.047 %), worst -49.46 % at S->Y:positive_unate 0.015 ns 0.0037 pF; ss_100C_1v60/tt_025C_1v80 scaling ours over shipped 0.8166 [samples/recapo_hd__ss_100C_1v60.lib, nldm 2db6a1613b2e, ns, pF]. Cause measured: the same tables meet the bound at tt_025C_1v80, and from tt to this corner our tables slow down less than the shipped ones (scaling above < 1): the spread of the corner models we run is narrower than the shipped library's | 6 |
| shipped_tables.median.fa_1.cell_fall.ss_100C_1v60 | median abs error of cell_fall against the kit's shipped Liberty (interpolated at our index points) <= 25 % over every arc and point (schematic netlist) | 38.235 % over 1080 points (signed median -38.235 %), worst -52.906 % at A->COUT:positive_unate 0.015 ns 0.0026 pF; ss_100C_1v60/tt_025C_1v80 scaling ours over shipped 0.7854 [samples/recapo_hd__ss_100C_1v60.lib, nldm 4ab546842e10, ns, pF]. Cause measured: the same tables meet the bound at tt_025C_1v80, and from tt to this corner our tables slow down less than the shipped ones (scaling above < 1): the spread of the corner models we run is narrower than the shipped library's | 6 |
| shipped_tables.median.fa_1.fall_transition.ss_100C_1v60 | median abs error of fall_transition against the kit's shipped Liberty (interpolated at our index points) <= 25 % over every arc and point (schematic netlist) | 32.372 % over 1080 points (signed median -32.372 %), worst -44.695 % at A->COUT:positive_unate 0.2661 ns 0.0026 pF; ss_100C_1v60/tt_025C_1v80 scaling ours over shipped 0.7961 [samples/recapo_hd__ss_100C_1v60.lib, nldm 4ab546842e10, ns, pF]. Cause measured: the same tables meet the bound at tt_025C_1v80, and from tt to this corner our tables slow down less than the shipped ones (scaling above < 1): the spread of the corner models we run is narrower than the shipped library's | 6 |
| shipped_tables.median.fa_1.rise_transition.ff_n40C_1v95 | median abs error of rise_transition against the kit's shipped Liberty (interpolated at our index points) <= 25 % over every arc and point (schematic netlist) | 27.528 % over 1080 points (signed median 27.528 %), worst 33.197 % at CIN->COUT:positive_unate 0.8011 ns 0.1543 pF; ff_n40C_1v95/tt_025C_1v80 scaling ours over shipped 1.2072 [samples/recapo_hd__ff_n40C_1v95.lib, nldm 4d0e088281c4, ns, pF]. Cause measured: the same tables meet the bound at tt_025C_1v80, and from tt to this corner our tables speed up less than the shipped ones (scaling above > 1): the spread of the corner models we run is narrower than the shipped library's | 6 |
| shipped_tables.median.inv_1.cell_rise.ff_n40C_1v95 | median abs error of cell_rise against the kit's shipped Liberty (interpolated at our index points) <= 25 % over every arc and point (schematic netlist) | 27.633 % over 120 points (signed median 27.633 %), worst 59.232 % at A->Y:negative_unate 0.0062 ns 0.1544 pF; ff_n40C_1v95/tt_025C_1v80 scaling ours over shipped 1.0885 [samples/recapo_hd__ff_n40C_1v95.lib, nldm d95a74b9da94, ns, pF]. Cause measured: the same tables meet the bound at tt_025C_1v80, and from tt to this corner our tables speed up less than the shipped ones (scaling above > 1): the spread of the corner models we run is narrower than the shipped library's | 6 |
| shipped_tables.median.inv_1.rise_transition.ff_n40C_1v95 | median abs error of rise_transition against the kit's shipped Liberty (interpolated at our index points) <= 25 % over every arc and point (schematic netlist) | 34.13 % over 120 points (signed median 34.13 %), worst 57.703 % at A->Y:negative_unate 0.2958 ns 0.1544 pF; ff_n40C_1v95/tt_025C_1v80 scaling ours over shipped 1.1744 [samples/recapo_hd__ff_n40C_1v95.lib, nldm d95a74b9da94, ns, pF]. Cause measured: the same tables meet the bound at tt_025C_1v80, and from tt to this corner our tables speed up less than the shipped ones (scaling above > 1): the spread of the corner models we run is narrower than the shipped library's | 6 |
| shipped_tables.median.nand2_1.rise_transition.ff_n40C_1v95 | median abs error of rise_transition against the kit's shipped Liberty (interpolated at our index points) <= 25 % over every arc and point (schematic netlist) | 27.254 % over 240 points (signed median 27.254 %), worst 47.039 % at B->Y:negative_unate 0.02631 ns 0.1534 pF; ff_n40C_1v95/tt_025C_1v80 scaling ours over shipped 1.1663 [samples/recapo_hd__ff_n40C_1v95.lib, nldm 4ba70478c980, ns, pF]. Cause measured: the same tables meet the bound at tt_025C_1v80, and from tt to this corner our tables speed up less than the shipped ones (scaling above > 1): the spread of the corner models we run is narrower than the shipped library's | 6 |
| verify.cell_fall.tt_025C_0v20 | every point within max(5 %, 2 ps) of the worst side state (index points, geometric midpoints, 8 random points; recapo.liberty.verify, independent deck) | 32 of 227 over, all between index points (30 midpoints, 2 random); the index points agree within 0.29 %. inv_1's 12x10 cell_fall changes sign across the grid (-23.5 ms .. +7.66 ms for 0.23-64 ms input transitions: the output falls long before the input reaches 50 %, the pull-down is ~10x stronger than the hvt pull-up at 0.2 V), and bilinear interpolation misses near the zero crossing: worst at (4.543e6 ns, 0.003936 pF), table -23.9 us vs simulated +7.4 us; largest -326 us at (5.458e7 ns, 0.05622 pF) [nldm_verify 8b7a7c4d5dde] | 6 |
| verify.fall_transition.tt_025C_0v20 | every point within max(5 %, 2 ps) of the worst side state (recapo.liberty.verify) | 5 of 227 over, all between index points (4 midpoints, 1 random); worst +8.30 % at (489081 ns, 0.006132 pF), table 691 us vs simulated 638 us [nldm_verify 8b7a7c4d5dde]; the index points agree within 0.08 % | 6 |
