# Figures not yet met

One row each. CI prints this file. No release is cut while it has a row.

| figure | goal | measured | issue |
|---|---|---|---|
| charge_check.op_cgg_vs_dQg | op-point cgg equals dQg/dVg of the charge sweep within the numerical bound (recapo.charge_check) at every grid point, tt 25 C | worst +0.0174 fF (3.13 % of intrinsic) nfet_01v8 W0.65 [cv daf4f0ed5bb8, qg 4a9f3a95e1c6]; +0.0401 fF (4.02 %) pfet_01v8_hvt W1 [cv 376f307a12f7, qg 445280612800]; +0.0126 fF (3.53 %) nfet_01v8 W0.42 [cv bbcb11efe8d2, qg f55f32b7e721]; +0.0226 fF (5.40 %) pfet_01v8_hvt W0.42 [cv c7f0cd4136d4, qg f6e4208003c0]; only where drain current flows | 2 |
| charge_check.op_cgg_vs_transient | op-point total Cgg equals the transient gate-current Cgg within 0.5 % + 0.002 fF, tt 25 C | -1.98 % nfet_01v8 W0.65 [ramp 0a12bfaa489a]; -3.48 % pfet_01v8_hvt W1 [ramp 9d6ed173f479]; -2.23 % nfet_01v8 W0.42 [ramp 7ec763ba8682]; -4.67 % pfet_01v8_hvt W0.42 [ramp 1f7af10cfa80] (the charge-based LUT cgg_q meets it: -0.05 .. -0.07 %) | 2 |
| signoff.yosys_map.tt_025C_0v20 | Yosys maps tests/cases/map_top.v with abc -liberty samples/recapo_hd__tt_025C_0v20.lib (no `$_` cell left) and OpenSTA times the mapped design; likewise tests/cases/seq_top.v with tribuf, dfflibmap and abc, using dfxtp_1, dlxtp_1 and ebufn_4 | only sky130_fd_sc_hd__inv_1 works at 0.2 V, tt 25 C. ebufn_4, dlxtp_1, sdfxtp_1 and dfxtp_1 do not work there either (truth runs: ebufn_4 driven Z at 8.3 % / 70.0 % of Vdd [91907970fca6]; dlxtp_1 Q at 30.1 % [1c4bb6b44e87]; sdfxtp_1 and dfxtp_1 Q at 50.2 % after the first clock [4e359f882a24, dd81f74c4f3a]): dont_use, pin caps only. The other six have an output between 20 % and 80 % of Vdd at some code (worst code per cell: a221oi_1 Y at 36.6 % [c6b8b9272fc8]; nor3_4 Y at 33.1 % [765a42616d1d]; clkbuf_8 X at 78.4 % [06bd6832dded]; mux2i_2 Y at 45.3 % [d6108ab4ab4c]; fa_1 COUT at 50.8 % [3e3728d3d522]; nand2_1 Y at 70.3 % [85eadc77ffc4]; Vmin tt 25 C 0.225-0.325 V, reports/truth.json), so the sample marks them dont_use with no function and no arcs; abc has no 2-input gate and cannot map. OpenSTA times an inverter chain there instead (met) | 5 |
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
| shipped.median.dlxtp_1.tt_025C_1v80 | median abs error of capacitance, rise_capacitance, fall_capacitance of every input pin against the kit's shipped Liberty <= 25 % (schematic netlist) | 26.696 % over 6 values, max 28.059 %, ours low on every pin (capacitance D -25 %, GATE -27 %) [pincap 57bbc978839e]. Cause measured: the schematic has no wiring; Magic's extracted dlxtp_1 (tt_025C_1v80) carries 0.46..1.13 fF of wiring per input, and the same bench on it gives a median of 9.65 % [pincap 49c2dea60d7d] | 7 |
| shipped.median.dlxtp_1.ff_n40C_1v95 | median abs error of capacitance, rise_capacitance, fall_capacitance of every input pin against the kit's shipped Liberty <= 25 % (schematic netlist) | 27.894 % over 6 values, max 29.829 %, ours low on every pin (capacitance D -27 %, GATE -28 %) [pincap 753359a9bba7]. Cause measured: the schematic has no wiring; Magic's extracted dlxtp_1 (tt_025C_1v80) carries 0.46..1.13 fF of wiring per input, and the same bench on it gives a median of 9.65 % [pincap 49c2dea60d7d] | 7 |
| shipped.median.sdfxtp_1.tt_025C_1v80 | median abs error of capacitance, rise_capacitance, fall_capacitance of every input pin against the kit's shipped Liberty <= 25 % (schematic netlist) | 27.904 % over 12 values, max 33.593 %, ours low on every pin (capacitance CLK -29 %, D -26 %, SCD -32 %, SCE -24 %) [pincap e67404c851e6]. Cause measured: the schematic has no wiring; Magic's extracted sdfxtp_1 (tt_025C_1v80) carries 0.46..1.13 fF of wiring per input, and the same bench on it gives a median of 3.38 % [pincap 1276570d7934] | 7 |
| shipped.median.sdfxtp_1.ss_100C_1v60 | median abs error of capacitance, rise_capacitance, fall_capacitance of every input pin against the kit's shipped Liberty <= 25 % (schematic netlist) | 28.292 % over 12 values, max 33.112 %, ours low on every pin (capacitance CLK -26 %, D -25 %, SCD -33 %, SCE -30 %) [pincap 5ab9507d7c15]. Cause measured: the schematic has no wiring; Magic's extracted sdfxtp_1 (tt_025C_1v80) carries 0.46..1.13 fF of wiring per input, and the same bench on it gives a median of 3.38 % [pincap 1276570d7934] | 7 |
| shipped.median.sdfxtp_1.ff_n40C_1v95 | median abs error of capacitance, rise_capacitance, fall_capacitance of every input pin against the kit's shipped Liberty <= 25 % (schematic netlist) | 30.517 % over 12 values, max 33.744 %, ours low on every pin (capacitance CLK -30 %, D -27 %, SCD -33 %, SCE -31 %) [pincap 8c4fd246760a]. Cause measured: the schematic has no wiring; Magic's extracted sdfxtp_1 (tt_025C_1v80) carries 0.46..1.13 fF of wiring per input, and the same bench on it gives a median of 3.38 % [pincap 1276570d7934] | 7 |
| shipped.median.dfxtp_1.tt_025C_1v80 | median abs error of capacitance, rise_capacitance, fall_capacitance of every input pin against the kit's shipped Liberty <= 25 % (schematic netlist) | 32.901 % over 6 values, max 36.008 %, ours low on every pin (capacitance CLK -30 %, D -36 %) [pincap 699342ddb895]. Cause measured: the schematic has no wiring; Magic's extracted dfxtp_1 (tt_025C_1v80) carries 0.46..1.13 fF of wiring per input, and the same bench on it gives a median of 7.08 % [pincap b4c3d38b0e76] | 7 |
| shipped.median.dfxtp_1.ss_100C_1v60 | median abs error of capacitance, rise_capacitance, fall_capacitance of every input pin against the kit's shipped Liberty <= 25 % (schematic netlist) | 29.922 % over 6 values, max 36.571 %, ours low on every pin (capacitance CLK -26 %, D -34 %) [pincap 9b50a0d0c402]. Cause measured: the schematic has no wiring; Magic's extracted dfxtp_1 (tt_025C_1v80) carries 0.46..1.13 fF of wiring per input, and the same bench on it gives a median of 7.08 % [pincap b4c3d38b0e76] | 7 |
| shipped.median.dfxtp_1.ff_n40C_1v95 | median abs error of capacitance, rise_capacitance, fall_capacitance of every input pin against the kit's shipped Liberty <= 25 % (schematic netlist) | 33.719 % over 6 values, max 37.564 %, ours low on every pin (capacitance CLK -31 %, D -37 %) [pincap 4946068d1cc7]. Cause measured: the schematic has no wiring; Magic's extracted dfxtp_1 (tt_025C_1v80) carries 0.46..1.13 fF of wiring per input, and the same bench on it gives a median of 7.08 % [pincap b4c3d38b0e76] | 7 |
| shipped_tables.median.ebufn_4.cell_rise.ss_100C_1v60 | median abs error of cell_rise against the kit's shipped Liberty (interpolated at our index points) <= 25 % over every arc and point (schematic netlist) | 26.669 % over 360 points (signed median -26.669 %), worst -48.751 % at TE_B->Z:positive_unate three_state_disable 1.5 ns 0.02437 pF; ss_100C_1v60/tt_025C_1v80 scaling ours over shipped 0.8814 [samples/recapo_hd__ss_100C_1v60.lib, nldm e5eb47aa5453, ns, pF]. Cause measured: the schematic has no wiring; on Magic's extracted netlists the same ladder (tt_025C_1v80, fastest clock, 4 fF) gives dfxtp_1 CLK->Q 0.306 / 0.301 ns (fall / rise) against 0.169 / 0.197 ns [seq_ladder f68e8714262c / 4ace63deb210], dlxtp_1 GATE->Q 0.278 / 0.313 against 0.165 / 0.216 ns [0de8e5573cd4 / 2db5b90d4d92], ebufn_4 enable 0.097 / 0.062 against 0.066 / 0.049 ns [2f458b4521fc / 3a0a79b891d4]; at ss and ff the corner models also spread less than the kit's corners (as the combinational rows) | 7 |
| shipped_tables.median.dlxtp_1.rise_constraint.tt_025C_1v80 | median abs error of rise_constraint against the kit's shipped Liberty (interpolated at our index points; error relative to max(\|shipped\|, 0.1 x the shipped table's largest |value|)) <= 25 % over every setup, hold and min_pulse_width group and point (schematic netlist) | 42.168 % of max(\|shipped\|, floor) over 36 points (signed median -25.539 %), worst 135.874 % at GATE->D:hold_falling related_pin_transition 1.5 ns constrained_pin_transition 0.011 ns (ours 0.0439959 ns, shipped 0.002831 ns, floor 0.0302964 ns) [samples/recapo_hd__tt_025C_1v80.lib, constraint 33375b91ca47, ns]. Cause: the schematic's missing wiring (above), and at slow clock edges (0.5..1.5 ns) setup and hold boundaries that meet where the kit's differ in sign; min_pulse_width: the kit writes 5/3 x the transition at 0.5 and 1.5 ns (a full-swing pulse), ours is the narrowest truncated pulse after which Q is right (docs/SEQUENTIAL.md) | 7 |
| shipped_tables.median.dlxtp_1.cell_rise.ss_100C_1v60 | median abs error of cell_rise against the kit's shipped Liberty (interpolated at our index points) <= 25 % over every arc and point (schematic netlist) | 38.247 % over 240 points (signed median -38.247 %), worst -46.652 % at GATE->Q:non_unate rising_edge 0.015 ns 0.0012 pF; ss_100C_1v60/tt_025C_1v80 scaling ours over shipped 0.8177 [samples/recapo_hd__ss_100C_1v60.lib, nldm 8e6623bb2d8a, ns, pF]. Cause measured: the schematic has no wiring; on Magic's extracted netlists the same ladder (tt_025C_1v80, fastest clock, 4 fF) gives dfxtp_1 CLK->Q 0.306 / 0.301 ns (fall / rise) against 0.169 / 0.197 ns [seq_ladder f68e8714262c / 4ace63deb210], dlxtp_1 GATE->Q 0.278 / 0.313 against 0.165 / 0.216 ns [0de8e5573cd4 / 2db5b90d4d92], ebufn_4 enable 0.097 / 0.062 against 0.066 / 0.049 ns [2f458b4521fc / 3a0a79b891d4]; at ss and ff the corner models also spread less than the kit's corners (as the combinational rows) | 7 |
| shipped_tables.median.dlxtp_1.cell_fall.ss_100C_1v60 | median abs error of cell_fall against the kit's shipped Liberty (interpolated at our index points) <= 25 % over every arc and point (schematic netlist) | 35.256 % over 240 points (signed median -35.256 %), worst -47.851 % at GATE->Q:non_unate rising_edge 0.015 ns 0.0012 pF; ss_100C_1v60/tt_025C_1v80 scaling ours over shipped 0.8463 [samples/recapo_hd__ss_100C_1v60.lib, nldm 8e6623bb2d8a, ns, pF]. Cause measured: the schematic has no wiring; on Magic's extracted netlists the same ladder (tt_025C_1v80, fastest clock, 4 fF) gives dfxtp_1 CLK->Q 0.306 / 0.301 ns (fall / rise) against 0.169 / 0.197 ns [seq_ladder f68e8714262c / 4ace63deb210], dlxtp_1 GATE->Q 0.278 / 0.313 against 0.165 / 0.216 ns [0de8e5573cd4 / 2db5b90d4d92], ebufn_4 enable 0.097 / 0.062 against 0.066 / 0.049 ns [2f458b4521fc / 3a0a79b891d4]; at ss and ff the corner models also spread less than the kit's corners (as the combinational rows) | 7 |
| shipped_tables.median.dlxtp_1.fall_transition.ss_100C_1v60 | median abs error of fall_transition against the kit's shipped Liberty (interpolated at our index points) <= 25 % over every arc and point (schematic netlist) | 29.308 % over 240 points (signed median -29.308 %), worst -44.185 % at D->Q:positive_unate 0.661 ns 0.0012 pF; ss_100C_1v60/tt_025C_1v80 scaling ours over shipped 0.815 [samples/recapo_hd__ss_100C_1v60.lib, nldm 8e6623bb2d8a, ns, pF]. Cause measured: the schematic has no wiring; on Magic's extracted netlists the same ladder (tt_025C_1v80, fastest clock, 4 fF) gives dfxtp_1 CLK->Q 0.306 / 0.301 ns (fall / rise) against 0.169 / 0.197 ns [seq_ladder f68e8714262c / 4ace63deb210], dlxtp_1 GATE->Q 0.278 / 0.313 against 0.165 / 0.216 ns [0de8e5573cd4 / 2db5b90d4d92], ebufn_4 enable 0.097 / 0.062 against 0.066 / 0.049 ns [2f458b4521fc / 3a0a79b891d4]; at ss and ff the corner models also spread less than the kit's corners (as the combinational rows) | 7 |
| shipped_tables.median.dlxtp_1.rise_constraint.ss_100C_1v60 | median abs error of rise_constraint against the kit's shipped Liberty (interpolated at our index points; error relative to max(\|shipped\|, 0.1 x the shipped table's largest |value|)) <= 25 % over every setup, hold and min_pulse_width group and point (schematic netlist) | 48.243 % of max(\|shipped\|, floor) over 36 points (signed median -36.355 %), worst 82.088 % at GATE->D:hold_falling related_pin_transition 1.5 ns constrained_pin_transition 0.015 ns (ours -0.0378092 ns, shipped -0.2110808 ns, floor 0.1136908 ns); ss_100C_1v60/tt_025C_1v80 scaling ours over shipped 0.8545 [samples/recapo_hd__ss_100C_1v60.lib, constraint d338439b1a5c, ns]. Cause: the schematic's missing wiring (above), and at slow clock edges (0.5..1.5 ns) setup and hold boundaries that meet where the kit's differ in sign; min_pulse_width: the kit writes 5/3 x the transition at 0.5 and 1.5 ns (a full-swing pulse), ours is the narrowest truncated pulse after which Q is right (docs/SEQUENTIAL.md) | 7 |
| shipped_tables.median.dlxtp_1.rise_transition.ff_n40C_1v95 | median abs error of rise_transition against the kit's shipped Liberty (interpolated at our index points) <= 25 % over every arc and point (schematic netlist) | 31.387 % over 240 points (signed median 31.387 %), worst 37.995 % at GATE->Q:non_unate rising_edge 1.5 ns 0.1539 pF; ff_n40C_1v95/tt_025C_1v80 scaling ours over shipped 1.2207 [samples/recapo_hd__ff_n40C_1v95.lib, nldm 2e5b4d8f15b4, ns, pF]. Cause measured: the schematic has no wiring; on Magic's extracted netlists the same ladder (tt_025C_1v80, fastest clock, 4 fF) gives dfxtp_1 CLK->Q 0.306 / 0.301 ns (fall / rise) against 0.169 / 0.197 ns [seq_ladder f68e8714262c / 4ace63deb210], dlxtp_1 GATE->Q 0.278 / 0.313 against 0.165 / 0.216 ns [0de8e5573cd4 / 2db5b90d4d92], ebufn_4 enable 0.097 / 0.062 against 0.066 / 0.049 ns [2f458b4521fc / 3a0a79b891d4]; at ss and ff the corner models also spread less than the kit's corners (as the combinational rows) | 7 |
| shipped_tables.median.dlxtp_1.rise_constraint.ff_n40C_1v95 | median abs error of rise_constraint against the kit's shipped Liberty (interpolated at our index points; error relative to max(\|shipped\|, 0.1 x the shipped table's largest |value|)) <= 25 % over every setup, hold and min_pulse_width group and point (schematic netlist) | 31.656 % of max(\|shipped\|, floor) over 36 points (signed median 5.325 %), worst 349.972 % at GATE->D:hold_falling related_pin_transition 0.4662 ns constrained_pin_transition 1.5 ns (ours 0.0474043 ns, shipped 0.0021818 ns, floor 0.0129218 ns); ff_n40C_1v95/tt_025C_1v80 scaling ours over shipped 0.9889 [samples/recapo_hd__ff_n40C_1v95.lib, constraint 07360ebb0e8c, ns]. Cause: the schematic's missing wiring (above), and at slow clock edges (0.5..1.5 ns) setup and hold boundaries that meet where the kit's differ in sign; min_pulse_width: the kit writes 5/3 x the transition at 0.5 and 1.5 ns (a full-swing pulse), ours is the narrowest truncated pulse after which Q is right (docs/SEQUENTIAL.md) | 7 |
| shipped_tables.median.sdfxtp_1.cell_rise.tt_025C_1v80 | median abs error of cell_rise against the kit's shipped Liberty (interpolated at our index points) <= 25 % over every arc and point (schematic netlist) | 27.458 % over 120 points (signed median -27.458 %), worst -44.555 % at CLK->Q:non_unate rising_edge 1.5 ns 0.0012 pF [samples/recapo_hd__tt_025C_1v80.lib, nldm 9e295f9d9212, ns, pF]. Cause measured: the schematic has no wiring; on Magic's extracted netlists the same ladder (tt_025C_1v80, fastest clock, 4 fF) gives dfxtp_1 CLK->Q 0.306 / 0.301 ns (fall / rise) against 0.169 / 0.197 ns [seq_ladder f68e8714262c / 4ace63deb210], dlxtp_1 GATE->Q 0.278 / 0.313 against 0.165 / 0.216 ns [0de8e5573cd4 / 2db5b90d4d92], ebufn_4 enable 0.097 / 0.062 against 0.066 / 0.049 ns [2f458b4521fc / 3a0a79b891d4]; at ss and ff the corner models also spread less than the kit's corners (as the combinational rows) | 7 |
| shipped_tables.median.sdfxtp_1.cell_fall.tt_025C_1v80 | median abs error of cell_fall against the kit's shipped Liberty (interpolated at our index points) <= 25 % over every arc and point (schematic netlist) | 36.759 % over 120 points (signed median -36.759 %), worst -49.098 % at CLK->Q:non_unate rising_edge 1.5 ns 0.0012 pF [samples/recapo_hd__tt_025C_1v80.lib, nldm 9e295f9d9212, ns, pF]. Cause measured: the schematic has no wiring; on Magic's extracted netlists the same ladder (tt_025C_1v80, fastest clock, 4 fF) gives dfxtp_1 CLK->Q 0.306 / 0.301 ns (fall / rise) against 0.169 / 0.197 ns [seq_ladder f68e8714262c / 4ace63deb210], dlxtp_1 GATE->Q 0.278 / 0.313 against 0.165 / 0.216 ns [0de8e5573cd4 / 2db5b90d4d92], ebufn_4 enable 0.097 / 0.062 against 0.066 / 0.049 ns [2f458b4521fc / 3a0a79b891d4]; at ss and ff the corner models also spread less than the kit's corners (as the combinational rows) | 7 |
| shipped_tables.median.sdfxtp_1.rise_constraint.tt_025C_1v80 | median abs error of rise_constraint against the kit's shipped Liberty (interpolated at our index points; error relative to max(\|shipped\|, 0.1 x the shipped table's largest |value|)) <= 25 % over every setup, hold and min_pulse_width group and point (schematic netlist) | 32.118 % of max(\|shipped\|, floor) over 100 points (signed median -11.927 %), worst -332.602 % at CLK->D:hold_rising related_pin_transition 1.5 ns constrained_pin_transition 0.1487 ns (ours -0.11103 ns, shipped -0.0240677 ns, floor 0.026146 ns) [samples/recapo_hd__tt_025C_1v80.lib, constraint 69cf3be8a637, ns]. Cause: the schematic's missing wiring (above), and at slow clock edges (0.5..1.5 ns) setup and hold boundaries that meet where the kit's differ in sign; min_pulse_width: the kit writes 5/3 x the transition at 0.5 and 1.5 ns (a full-swing pulse), ours is the narrowest truncated pulse after which Q is right (docs/SEQUENTIAL.md) | 7 |
| shipped_tables.median.sdfxtp_1.cell_rise.ss_100C_1v60 | median abs error of cell_rise against the kit's shipped Liberty (interpolated at our index points) <= 25 % over every arc and point (schematic netlist) | 40.359 % over 120 points (signed median -40.359 %), worst -50.055 % at CLK->Q:non_unate rising_edge 0.015 ns 0.0012 pF; ss_100C_1v60/tt_025C_1v80 scaling ours over shipped 0.8403 [samples/recapo_hd__ss_100C_1v60.lib, nldm 9491b3faef8d, ns, pF]. Cause measured: the schematic has no wiring; on Magic's extracted netlists the same ladder (tt_025C_1v80, fastest clock, 4 fF) gives dfxtp_1 CLK->Q 0.306 / 0.301 ns (fall / rise) against 0.169 / 0.197 ns [seq_ladder f68e8714262c / 4ace63deb210], dlxtp_1 GATE->Q 0.278 / 0.313 against 0.165 / 0.216 ns [0de8e5573cd4 / 2db5b90d4d92], ebufn_4 enable 0.097 / 0.062 against 0.066 / 0.049 ns [2f458b4521fc / 3a0a79b891d4]; at ss and ff the corner models also spread less than the kit's corners (as the combinational rows) | 7 |
| shipped_tables.median.sdfxtp_1.cell_fall.ss_100C_1v60 | median abs error of cell_fall against the kit's shipped Liberty (interpolated at our index points) <= 25 % over every arc and point (schematic netlist) | 44.49 % over 120 points (signed median -44.49 %), worst -52.134 % at CLK->Q:non_unate rising_edge 0.015 ns 0.0012 pF; ss_100C_1v60/tt_025C_1v80 scaling ours over shipped 0.8745 [samples/recapo_hd__ss_100C_1v60.lib, nldm 9491b3faef8d, ns, pF]. Cause measured: the schematic has no wiring; on Magic's extracted netlists the same ladder (tt_025C_1v80, fastest clock, 4 fF) gives dfxtp_1 CLK->Q 0.306 / 0.301 ns (fall / rise) against 0.169 / 0.197 ns [seq_ladder f68e8714262c / 4ace63deb210], dlxtp_1 GATE->Q 0.278 / 0.313 against 0.165 / 0.216 ns [0de8e5573cd4 / 2db5b90d4d92], ebufn_4 enable 0.097 / 0.062 against 0.066 / 0.049 ns [2f458b4521fc / 3a0a79b891d4]; at ss and ff the corner models also spread less than the kit's corners (as the combinational rows) | 7 |
| shipped_tables.median.sdfxtp_1.fall_transition.ss_100C_1v60 | median abs error of fall_transition against the kit's shipped Liberty (interpolated at our index points) <= 25 % over every arc and point (schematic netlist) | 30.103 % over 120 points (signed median -30.103 %), worst -45.403 % at CLK->Q:non_unate rising_edge 0.8741 ns 0.0012 pF; ss_100C_1v60/tt_025C_1v80 scaling ours over shipped 0.8115 [samples/recapo_hd__ss_100C_1v60.lib, nldm 9491b3faef8d, ns, pF]. Cause measured: the schematic has no wiring; on Magic's extracted netlists the same ladder (tt_025C_1v80, fastest clock, 4 fF) gives dfxtp_1 CLK->Q 0.306 / 0.301 ns (fall / rise) against 0.169 / 0.197 ns [seq_ladder f68e8714262c / 4ace63deb210], dlxtp_1 GATE->Q 0.278 / 0.313 against 0.165 / 0.216 ns [0de8e5573cd4 / 2db5b90d4d92], ebufn_4 enable 0.097 / 0.062 against 0.066 / 0.049 ns [2f458b4521fc / 3a0a79b891d4]; at ss and ff the corner models also spread less than the kit's corners (as the combinational rows) | 7 |
| shipped_tables.median.sdfxtp_1.rise_constraint.ss_100C_1v60 | median abs error of rise_constraint against the kit's shipped Liberty (interpolated at our index points; error relative to max(\|shipped\|, 0.1 x the shipped table's largest |value|)) <= 25 % over every setup, hold and min_pulse_width group and point (schematic netlist) | 32.084 % of max(\|shipped\|, floor) over 100 points (signed median 1.793 %), worst 78.719 % at CLK->SCE:hold_rising related_pin_transition 0.546 ns constrained_pin_transition 0.015 ns (ours -0.0430188 ns, shipped -0.2021487 ns, floor 0.1136908 ns); ss_100C_1v60/tt_025C_1v80 scaling ours over shipped 0.8881 [samples/recapo_hd__ss_100C_1v60.lib, constraint 5567b7355bed, ns]. Cause: the schematic's missing wiring (above), and at slow clock edges (0.5..1.5 ns) setup and hold boundaries that meet where the kit's differ in sign; min_pulse_width: the kit writes 5/3 x the transition at 0.5 and 1.5 ns (a full-swing pulse), ours is the narrowest truncated pulse after which Q is right (docs/SEQUENTIAL.md) | 7 |
| shipped_tables.median.sdfxtp_1.fall_constraint.ss_100C_1v60 | median abs error of fall_constraint against the kit's shipped Liberty (interpolated at our index points; error relative to max(\|shipped\|, 0.1 x the shipped table's largest |value|)) <= 25 % over every setup, hold and min_pulse_width group and point (schematic netlist) | 35.091 % of max(\|shipped\|, floor) over 100 points (signed median -15.573 %), worst 82.828 % at CLK->SCE:hold_rising related_pin_transition 0.546 ns constrained_pin_transition 0.015 ns (ours -0.0065794 ns, shipped -0.1401793 ns, floor 0.1612982 ns); ss_100C_1v60/tt_025C_1v80 scaling ours over shipped 0.779 [samples/recapo_hd__ss_100C_1v60.lib, constraint 5567b7355bed, ns]. Cause: the schematic's missing wiring (above), and at slow clock edges (0.5..1.5 ns) setup and hold boundaries that meet where the kit's differ in sign; min_pulse_width: the kit writes 5/3 x the transition at 0.5 and 1.5 ns (a full-swing pulse), ours is the narrowest truncated pulse after which Q is right (docs/SEQUENTIAL.md) | 7 |
| shipped_tables.median.sdfxtp_1.cell_fall.ff_n40C_1v95 | median abs error of cell_fall against the kit's shipped Liberty (interpolated at our index points) <= 25 % over every arc and point (schematic netlist) | 30.46 % over 120 points (signed median -30.46 %), worst -56.376 % at CLK->Q:non_unate rising_edge 1.5 ns 0.0013 pF; ff_n40C_1v95/tt_025C_1v80 scaling ours over shipped 1.0682 [samples/recapo_hd__ff_n40C_1v95.lib, nldm 27a341ef77f4, ns, pF]. Cause measured: the schematic has no wiring; on Magic's extracted netlists the same ladder (tt_025C_1v80, fastest clock, 4 fF) gives dfxtp_1 CLK->Q 0.306 / 0.301 ns (fall / rise) against 0.169 / 0.197 ns [seq_ladder f68e8714262c / 4ace63deb210], dlxtp_1 GATE->Q 0.278 / 0.313 against 0.165 / 0.216 ns [0de8e5573cd4 / 2db5b90d4d92], ebufn_4 enable 0.097 / 0.062 against 0.066 / 0.049 ns [2f458b4521fc / 3a0a79b891d4]; at ss and ff the corner models also spread less than the kit's corners (as the combinational rows) | 7 |
| shipped_tables.median.sdfxtp_1.rise_transition.ff_n40C_1v95 | median abs error of rise_transition against the kit's shipped Liberty (interpolated at our index points) <= 25 % over every arc and point (schematic netlist) | 32.622 % over 120 points (signed median 32.622 %), worst 39.99 % at CLK->Q:non_unate rising_edge 1.5 ns 0.1541 pF; ff_n40C_1v95/tt_025C_1v80 scaling ours over shipped 1.2232 [samples/recapo_hd__ff_n40C_1v95.lib, nldm 27a341ef77f4, ns, pF]. Cause measured: the schematic has no wiring; on Magic's extracted netlists the same ladder (tt_025C_1v80, fastest clock, 4 fF) gives dfxtp_1 CLK->Q 0.306 / 0.301 ns (fall / rise) against 0.169 / 0.197 ns [seq_ladder f68e8714262c / 4ace63deb210], dlxtp_1 GATE->Q 0.278 / 0.313 against 0.165 / 0.216 ns [0de8e5573cd4 / 2db5b90d4d92], ebufn_4 enable 0.097 / 0.062 against 0.066 / 0.049 ns [2f458b4521fc / 3a0a79b891d4]; at ss and ff the corner models also spread less than the kit's corners (as the combinational rows) | 7 |
| shipped_tables.median.dfxtp_1.cell_rise.tt_025C_1v80 | median abs error of cell_rise against the kit's shipped Liberty (interpolated at our index points) <= 25 % over every arc and point (schematic netlist) | 27.507 % over 120 points (signed median -27.507 %), worst -44.643 % at CLK->Q:non_unate rising_edge 1.5 ns 0.0011 pF [samples/recapo_hd__tt_025C_1v80.lib, nldm 618e80127266, ns, pF]. Cause measured: the schematic has no wiring; on Magic's extracted netlists the same ladder (tt_025C_1v80, fastest clock, 4 fF) gives dfxtp_1 CLK->Q 0.306 / 0.301 ns (fall / rise) against 0.169 / 0.197 ns [seq_ladder f68e8714262c / 4ace63deb210], dlxtp_1 GATE->Q 0.278 / 0.313 against 0.165 / 0.216 ns [0de8e5573cd4 / 2db5b90d4d92], ebufn_4 enable 0.097 / 0.062 against 0.066 / 0.049 ns [2f458b4521fc / 3a0a79b891d4]; at ss and ff the corner models also spread less than the kit's corners (as the combinational rows) | 7 |
| shipped_tables.median.dfxtp_1.cell_fall.tt_025C_1v80 | median abs error of cell_fall against the kit's shipped Liberty (interpolated at our index points) <= 25 % over every arc and point (schematic netlist) | 36.887 % over 120 points (signed median -36.887 %), worst -49.089 % at CLK->Q:non_unate rising_edge 1.5 ns 0.0011 pF [samples/recapo_hd__tt_025C_1v80.lib, nldm 618e80127266, ns, pF]. Cause measured: the schematic has no wiring; on Magic's extracted netlists the same ladder (tt_025C_1v80, fastest clock, 4 fF) gives dfxtp_1 CLK->Q 0.306 / 0.301 ns (fall / rise) against 0.169 / 0.197 ns [seq_ladder f68e8714262c / 4ace63deb210], dlxtp_1 GATE->Q 0.278 / 0.313 against 0.165 / 0.216 ns [0de8e5573cd4 / 2db5b90d4d92], ebufn_4 enable 0.097 / 0.062 against 0.066 / 0.049 ns [2f458b4521fc / 3a0a79b891d4]; at ss and ff the corner models also spread less than the kit's corners (as the combinational rows) | 7 |
| shipped_tables.median.dfxtp_1.rise_constraint.tt_025C_1v80 | median abs error of rise_constraint against the kit's shipped Liberty (interpolated at our index points; error relative to max(\|shipped\|, 0.1 x the shipped table's largest |value|)) <= 25 % over every setup, hold and min_pulse_width group and point (schematic netlist) | 41.363 % of max(\|shipped\|, floor) over 36 points (signed median -14.047 %), worst 382.07 % at CLK->D:setup_rising related_pin_transition 1.5 ns constrained_pin_transition 0.1487 ns (ours 0.0747557 ns, shipped -0.0182737 ns, floor 0.0243488 ns) [samples/recapo_hd__tt_025C_1v80.lib, constraint 1563ef9bd0f4, ns]. Cause: the schematic's missing wiring (above), and at slow clock edges (0.5..1.5 ns) setup and hold boundaries that meet where the kit's differ in sign; min_pulse_width: the kit writes 5/3 x the transition at 0.5 and 1.5 ns (a full-swing pulse), ours is the narrowest truncated pulse after which Q is right (docs/SEQUENTIAL.md) | 7 |
| shipped_tables.median.dfxtp_1.cell_rise.ss_100C_1v60 | median abs error of cell_rise against the kit's shipped Liberty (interpolated at our index points) <= 25 % over every arc and point (schematic netlist) | 40.685 % over 120 points (signed median -40.685 %), worst -50.062 % at CLK->Q:non_unate rising_edge 0.015 ns 0.001 pF; ss_100C_1v60/tt_025C_1v80 scaling ours over shipped 0.8384 [samples/recapo_hd__ss_100C_1v60.lib, nldm 1eb530a6fc3e, ns, pF]. Cause measured: the schematic has no wiring; on Magic's extracted netlists the same ladder (tt_025C_1v80, fastest clock, 4 fF) gives dfxtp_1 CLK->Q 0.306 / 0.301 ns (fall / rise) against 0.169 / 0.197 ns [seq_ladder f68e8714262c / 4ace63deb210], dlxtp_1 GATE->Q 0.278 / 0.313 against 0.165 / 0.216 ns [0de8e5573cd4 / 2db5b90d4d92], ebufn_4 enable 0.097 / 0.062 against 0.066 / 0.049 ns [2f458b4521fc / 3a0a79b891d4]; at ss and ff the corner models also spread less than the kit's corners (as the combinational rows) | 7 |
| shipped_tables.median.dfxtp_1.cell_fall.ss_100C_1v60 | median abs error of cell_fall against the kit's shipped Liberty (interpolated at our index points) <= 25 % over every arc and point (schematic netlist) | 44.576 % over 120 points (signed median -44.576 %), worst -52.309 % at CLK->Q:non_unate rising_edge 0.015 ns 0.001 pF; ss_100C_1v60/tt_025C_1v80 scaling ours over shipped 0.8724 [samples/recapo_hd__ss_100C_1v60.lib, nldm 1eb530a6fc3e, ns, pF]. Cause measured: the schematic has no wiring; on Magic's extracted netlists the same ladder (tt_025C_1v80, fastest clock, 4 fF) gives dfxtp_1 CLK->Q 0.306 / 0.301 ns (fall / rise) against 0.169 / 0.197 ns [seq_ladder f68e8714262c / 4ace63deb210], dlxtp_1 GATE->Q 0.278 / 0.313 against 0.165 / 0.216 ns [0de8e5573cd4 / 2db5b90d4d92], ebufn_4 enable 0.097 / 0.062 against 0.066 / 0.049 ns [2f458b4521fc / 3a0a79b891d4]; at ss and ff the corner models also spread less than the kit's corners (as the combinational rows) | 7 |
| shipped_tables.median.dfxtp_1.fall_transition.ss_100C_1v60 | median abs error of fall_transition against the kit's shipped Liberty (interpolated at our index points) <= 25 % over every arc and point (schematic netlist) | 30.198 % over 120 points (signed median -30.198 %), worst -45.394 % at CLK->Q:non_unate rising_edge 0.08027 ns 0.001 pF; ss_100C_1v60/tt_025C_1v80 scaling ours over shipped 0.8117 [samples/recapo_hd__ss_100C_1v60.lib, nldm 1eb530a6fc3e, ns, pF]. Cause measured: the schematic has no wiring; on Magic's extracted netlists the same ladder (tt_025C_1v80, fastest clock, 4 fF) gives dfxtp_1 CLK->Q 0.306 / 0.301 ns (fall / rise) against 0.169 / 0.197 ns [seq_ladder f68e8714262c / 4ace63deb210], dlxtp_1 GATE->Q 0.278 / 0.313 against 0.165 / 0.216 ns [0de8e5573cd4 / 2db5b90d4d92], ebufn_4 enable 0.097 / 0.062 against 0.066 / 0.049 ns [2f458b4521fc / 3a0a79b891d4]; at ss and ff the corner models also spread less than the kit's corners (as the combinational rows) | 7 |
| shipped_tables.median.dfxtp_1.rise_constraint.ss_100C_1v60 | median abs error of rise_constraint against the kit's shipped Liberty (interpolated at our index points; error relative to max(\|shipped\|, 0.1 x the shipped table's largest |value|)) <= 25 % over every setup, hold and min_pulse_width group and point (schematic netlist) | 31.097 % of max(\|shipped\|, floor) over 36 points (signed median -18.213 %), worst -141.6 % at CLK->D:hold_rising related_pin_transition 1.5 ns constrained_pin_transition 0.546 ns (ours -0.081833 ns, shipped 0.0475211 ns, floor 0.0913519 ns); ss_100C_1v60/tt_025C_1v80 scaling ours over shipped 0.8882 [samples/recapo_hd__ss_100C_1v60.lib, constraint c395ff14a489, ns]. Cause: the schematic's missing wiring (above), and at slow clock edges (0.5..1.5 ns) setup and hold boundaries that meet where the kit's differ in sign; min_pulse_width: the kit writes 5/3 x the transition at 0.5 and 1.5 ns (a full-swing pulse), ours is the narrowest truncated pulse after which Q is right (docs/SEQUENTIAL.md) | 7 |
| shipped_tables.median.dfxtp_1.cell_fall.ff_n40C_1v95 | median abs error of cell_fall against the kit's shipped Liberty (interpolated at our index points) <= 25 % over every arc and point (schematic netlist) | 30.613 % over 120 points (signed median -30.613 %), worst -56.58 % at CLK->Q:non_unate rising_edge 1.5 ns 0.0011 pF; ff_n40C_1v95/tt_025C_1v80 scaling ours over shipped 1.0692 [samples/recapo_hd__ff_n40C_1v95.lib, nldm b118f8edc5fc, ns, pF]. Cause measured: the schematic has no wiring; on Magic's extracted netlists the same ladder (tt_025C_1v80, fastest clock, 4 fF) gives dfxtp_1 CLK->Q 0.306 / 0.301 ns (fall / rise) against 0.169 / 0.197 ns [seq_ladder f68e8714262c / 4ace63deb210], dlxtp_1 GATE->Q 0.278 / 0.313 against 0.165 / 0.216 ns [0de8e5573cd4 / 2db5b90d4d92], ebufn_4 enable 0.097 / 0.062 against 0.066 / 0.049 ns [2f458b4521fc / 3a0a79b891d4]; at ss and ff the corner models also spread less than the kit's corners (as the combinational rows) | 7 |
| shipped_tables.median.dfxtp_1.rise_transition.ff_n40C_1v95 | median abs error of rise_transition against the kit's shipped Liberty (interpolated at our index points) <= 25 % over every arc and point (schematic netlist) | 32.068 % over 120 points (signed median 32.068 %), worst 39.414 % at CLK->Q:non_unate rising_edge 1.5 ns 0.1541 pF; ff_n40C_1v95/tt_025C_1v80 scaling ours over shipped 1.2207 [samples/recapo_hd__ff_n40C_1v95.lib, nldm b118f8edc5fc, ns, pF]. Cause measured: the schematic has no wiring; on Magic's extracted netlists the same ladder (tt_025C_1v80, fastest clock, 4 fF) gives dfxtp_1 CLK->Q 0.306 / 0.301 ns (fall / rise) against 0.169 / 0.197 ns [seq_ladder f68e8714262c / 4ace63deb210], dlxtp_1 GATE->Q 0.278 / 0.313 against 0.165 / 0.216 ns [0de8e5573cd4 / 2db5b90d4d92], ebufn_4 enable 0.097 / 0.062 against 0.066 / 0.049 ns [2f458b4521fc / 3a0a79b891d4]; at ss and ff the corner models also spread less than the kit's corners (as the combinational rows) | 7 |
| shipped_tables.median.dfxtp_1.rise_constraint.ff_n40C_1v95 | median abs error of rise_constraint against the kit's shipped Liberty (interpolated at our index points; error relative to max(\|shipped\|, 0.1 x the shipped table's largest |value|)) <= 25 % over every setup, hold and min_pulse_width group and point (schematic netlist) | 52.54 % of max(\|shipped\|, floor) over 36 points (signed median -16.288 %), worst 367.784 % at CLK->D:hold_rising related_pin_transition 0.1213 ns constrained_pin_transition 1.5 ns (ours 0.0397695 ns, shipped 0.0042893 ns, floor 0.009647 ns); ff_n40C_1v95/tt_025C_1v80 scaling ours over shipped 0.9828 [samples/recapo_hd__ff_n40C_1v95.lib, constraint 4a97b244cfbc, ns]. Cause: the schematic's missing wiring (above), and at slow clock edges (0.5..1.5 ns) setup and hold boundaries that meet where the kit's differ in sign; min_pulse_width: the kit writes 5/3 x the transition at 0.5 and 1.5 ns (a full-swing pulse), ours is the narrowest truncated pulse after which Q is right (docs/SEQUENTIAL.md) | 7 |
| verify.setup.tt_025C_1v80 | every point within max(5 %, 2 ps) of the worst state (recapo.liberty.verify_seq) | CI subset: 3 of 30 over, all between index points; worst +19.72 % of max(\|sim\|, 40 ps) (dfxtp_1 setup_rising fall_constraint at (0.880 ns clock, 0.0404 ns data), -9.29 ps) [seq_verify 61cebffd7b35]; the index points agree within 0.54 %. Cause: 4 index values per axis (recapo_con_4x4) are too few where setup bends with the clock transition; a denser constraint grid is the fix (the bisection costs ~15 trans per point and state) | 7 |
| verify.hold.tt_025C_1v80 | every point within max(5 %, 2 ps) of the worst state (recapo.liberty.verify_seq) | CI subset: 2 of 30 over, all between index points; worst -19.76 % of max(\|sim\|, 40 ps) (dfxtp_1 hold_rising fall_constraint at (0.880 ns clock, 0.0404 ns data), +9.66 ps) [seq_verify 85c4c629fee2]; the index points agree within 1.01 %. Cause: as verify.setup.tt_025C_1v80 (4 index values per axis) | 7 |
| verify.min_pulse_width.tt_025C_1v80 | every point within max(5 %, 2 ps) of the worst state (recapo.liberty.verify_seq) | CI subset: 2 of 14 over, all between index points; worst +12.91 % of max(\|sim\|, 40 ps) (dfxtp_1 CLK high pulse at 0.0404 ns, +11.91 ps) [seq_verify 3a12aef1397c]; the index points agree within 0.2 %. Cause: 4 index values (recapo_mpw_4) from 0.011 to 1.5 ns; the pulse width bends between the first two (0.092 -> 0.149 ns) | 7 |
