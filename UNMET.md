# The one list: not yet met, left out, not built

CI prints this file. No release is cut while it has a row, and it is empty only when every part
of the mission is built and every figure met. One row each, in three parts. An accuracy gate (the
median against the kit's shipped tables, the worst error at unseen points, a timed path) never
stands here: it fails CI when missed, and a cell that misses one is left out (part 2).
tests/test_unmet.py audits the file (recapo.unmet.audit).

## Figures not yet met

Figures that are not accuracy gates; a stage or test whose figure misses finds its row here
(recapo.unmet.check).

| figure | goal | measured | issue |
|---|---|---|---|
| charge_check.op_cgg_vs_dQg | op-point cgg equals dQg/dVg of the charge sweep within the numerical bound (recapo.charge_check) at every grid point, tt 25 C | worst +0.0174 fF (3.13 % of intrinsic) nfet_01v8 W0.65 [cv daf4f0ed5bb8, qg 4a9f3a95e1c6]; +0.0401 fF (4.02 %) pfet_01v8_hvt W1 [cv 376f307a12f7, qg 445280612800]; +0.0126 fF (3.53 %) nfet_01v8 W0.42 [cv bbcb11efe8d2, qg f55f32b7e721]; +0.0226 fF (5.40 %) pfet_01v8_hvt W0.42 [cv c7f0cd4136d4, qg f6e4208003c0]; only where drain current flows | 2 |
| charge_check.op_cgg_vs_transient | op-point total Cgg equals the transient gate-current Cgg within 0.5 % + 0.002 fF, tt 25 C | -1.98 % nfet_01v8 W0.65 [ramp 0a12bfaa489a]; -3.48 % pfet_01v8_hvt W1 [ramp 9d6ed173f479]; -2.23 % nfet_01v8 W0.42 [ramp 7ec763ba8682]; -4.67 % pfet_01v8_hvt W0.42 [ramp 1f7af10cfa80] (the charge-based LUT cgg_q meets it: -0.05 .. -0.07 %) | 2 |
| signoff.yosys_map.tt_025C_0v20 | Yosys maps tests/cases/map_top.v with abc -liberty samples/recapo_hd__tt_025C_0v20.lib (no `$_` cell left) and OpenSTA times the mapped design | no cell works in the written 0.2 V library: inv_1 is left out (left_out.inv_1.tt_025C_0v20, verification gate), and the other cells are dont_use with pin caps only: a221oi_1, nor3_4, clkbuf_8, mux2i_2, fa_1 and nand2_1 have an output between 20 % and 80 % of Vdd at some code (worst code per cell: a221oi_1 Y at 36.6 % [c6b8b9272fc8]; nor3_4 Y at 33.1 % [765a42616d1d]; clkbuf_8 X at 78.4 % [06bd6832dded]; mux2i_2 Y at 45.3 % [d6108ab4ab4c]; fa_1 COUT at 50.8 % [3e3728d3d522]; nand2_1 Y at 70.3 % [85eadc77ffc4]; Vmin tt 25 C 0.225-0.325 V, reports/truth.json), and ebufn_4, dlxtp_1, sdfxtp_1 and dfxtp_1 do not work there either (signoff.seq_map.tt_025C_0v20); abc has no inverter and no 2-input gate and cannot map. OpenSTA times an inverter chain (tests/cases/inv_chain.v) at this corner instead, on a library where inv_1 works (work/lib/candidate__tt_025C_0v20.lib, else the committed sample of d6931038cf19) | 14 |
| signoff.seq_map.tt_025C_1v80 | Yosys maps tests/cases/seq_top.v with tribuf, dfflibmap and abc -liberty samples/recapo_hd__tt_025C_1v80.lib (dfxtp_1, dlxtp_1 and ebufn_4 used, no `$` cell left); OpenSTA's flop and latch setup, hold and min_pulse_width checks and the SDF round trip run on the mapped design | cannot run: the written library leaves out dfxtp_1 and dlxtp_1 (left_out.dfxtp_1.tt_025C_1v80, left_out.dlxtp_1.tt_025C_1v80: they miss accuracy gates), so dfflibmap has no flop or latch to map to. The same checks run on a library that holds every cell (work/lib/candidate__tt_025C_1v80.lib, else the committed sample of d6931038cf19) and pass there (tests/test_seq_signoff.py::test_seq_signoff_full_library) | 14 |
| signoff.seq_map.ss_100C_1v60 | Yosys maps tests/cases/seq_top.v with tribuf, dfflibmap and abc -liberty samples/recapo_hd__ss_100C_1v60.lib (dfxtp_1, dlxtp_1 and ebufn_4 used, no `$` cell left); OpenSTA's flop and latch setup, hold and min_pulse_width checks and the SDF round trip run on the mapped design | cannot run: the written library leaves out dfxtp_1, dlxtp_1 and ebufn_4 (left_out.dfxtp_1.ss_100C_1v60, left_out.dlxtp_1.ss_100C_1v60, left_out.ebufn_4.ss_100C_1v60: they miss accuracy gates), so dfflibmap has no flop or latch and iopadmap no tri-state cell to map to. The same checks run on a library that holds every cell (work/lib/candidate__ss_100C_1v60.lib, else the committed sample of d6931038cf19) and pass there (tests/test_seq_signoff.py::test_seq_signoff_full_library) | 14 |
| signoff.seq_map.ff_n40C_1v95 | Yosys maps tests/cases/seq_top.v with tribuf, dfflibmap and abc -liberty samples/recapo_hd__ff_n40C_1v95.lib (dfxtp_1, dlxtp_1 and ebufn_4 used, no `$` cell left); OpenSTA's flop and latch setup, hold and min_pulse_width checks and the SDF round trip run on the mapped design | cannot run: the written library leaves out dfxtp_1, dlxtp_1 and ebufn_4 (left_out.dfxtp_1.ff_n40C_1v95, left_out.dlxtp_1.ff_n40C_1v95, left_out.ebufn_4.ff_n40C_1v95: they miss accuracy gates), so dfflibmap has no flop or latch and iopadmap no tri-state cell to map to. The same checks run on a library that holds every cell (work/lib/candidate__ff_n40C_1v95.lib, else the committed sample of d6931038cf19) and pass there (tests/test_seq_signoff.py::test_seq_signoff_full_library) | 14 |
| signoff.seq_map.tt_025C_0v20 | Yosys maps tests/cases/seq_top.v with tribuf, dfflibmap and abc -liberty samples/recapo_hd__tt_025C_0v20.lib (dfxtp_1, dlxtp_1 and ebufn_4 used, no `$` cell left); OpenSTA's flop and latch setup, hold and min_pulse_width checks and the SDF round trip run on the mapped design | cannot run: none of the cells works at 0.2 V, tt 25 C: ebufn_4, dlxtp_1 and dfxtp_1 are dont_use with pin caps only (truth runs: ebufn_4 driven Z at 8.3 % / 70.0 % of Vdd [91907970fca6]; dlxtp_1 Q at 30.1 % [1c4bb6b44e87]; dfxtp_1 Q at 50.2 % after the first clock [dd81f74c4f3a]), nand2_1 is dont_use and inv_1 is left out (signoff.yosys_map.tt_025C_0v20). The candidate library has them dont_use too, and Yosys cannot map there either (tests/test_seq_signoff.py::test_seq_signoff_full_library) | 14 |
| signoff.timed_path.tt_025C_0v20 | OpenSTA with samples/recapo_hd__tt_025C_0v20.lib, the SDC and SPEF wires against ngspice on a chain of >= 6 stages (recapo.liberty.path_timing) | cannot run: no chain of tests/cases/chain_*.v has all its cells usable in the written 0.2 V library (every cell dont_use or left out, as signoff.yosys_map.tt_025C_0v20) | 14 |
| kit.corner_temperature | a corner whose temperature lies outside the models' range is an error naming the corner (issue 16, 'Corner names are checked against the kit') | not checked: the kit on this machine states no temperature range for its models (read: libs.tech/ngspice, libs.tech/openlane/cvc/models, libs.ref/sky130_fd_pr); its shipped sky130_fd_sc_hd corners span -40 to 100 C, narrower than the mission's 125 C, so they cannot serve as the range. The supply is checked (recapo.kit.corner: 0 V, and above 1.95 V read from the kit's shipped sky130_fd_sc_hd Liberty names) | 16 |
| code.defaults_on_measured_values | no `.get(key, default)` or `or {}` stands in for a measured value or a report section: a missing one fails naming what is missing (issue 14, checks that cannot run) | done in report.py, ratio/, device/, cell/truth.py, pincap/ (pin_charge_seq, extract), liberty/ (nldm, drive, seq_table, constraint, verify, shipped); still found (read, not yet changed): shipped_tables.py sidecar_decks (a missing sidecar record skips the index check), writer.py load_pincap / pin_caps (pc.get("pins", {}), d.get(edge, {}), pc.get("deck"), pc.get("load_F")), path_timing.py worst_state_check (a missing NLDM result shortens the survey), seq_signoff.py (instances.get(cell, []) lets a check pass with no instance), qa.py (pc["pins"].get(pin)) | 14 |

## Left out of the written library

Cells left out of a corner's written library (absent, not dont_use) and corners left out whole,
each with the accuracy gate it misses and the measured error. Generated from
reports/verdict__<corner>.json; do not edit by hand.

<!-- left_out: generated by python -m recapo.liberty.verdict --unmet; do not edit -->
| item | gate | measured | issue |
|---|---|---|---|
| left_out.dfxtp_1.ff_n40C_1v95 | kit pin-capacitance median <= 25 %; kit table median <= the class bound (25 % at tt; ss/ff: + the corner term, docs/GATES.md); every verification point within max(5 %, 2 ps) | pin-capacitance median 33.719 % over 6 values, max 37.564 % [pincap 4946068d1cc7] > 25 %; rise_constraint median 52.54 % over 36 points (signed -16.288 %) [constraint 4a97b244cfbc] > 25 %; not judged: no verification record of this cell at this corner (reports/verify_seq.json) | 14 |
| left_out.dlxtp_1.ff_n40C_1v95 | kit pin-capacitance median <= 25 %; kit table median <= the class bound (25 % at tt; ss/ff: + the corner term, docs/GATES.md); every verification point within max(5 %, 2 ps) | pin-capacitance median 27.894 % over 6 values, max 29.829 % [pincap 753359a9bba7] > 25 %; rise_constraint median 31.656 % over 36 points (signed 5.325 %) [constraint 07360ebb0e8c] > 25 %; not judged: no verification record of this cell at this corner (reports/verify_seq.json) | 14 |
| left_out.ebufn_4.ff_n40C_1v95 | every verification point within max(5 %, 2 ps) | three_state_disable: 28 of 446 points over max(5 %, 2 ps), worst -27.918 % of max(\|sim\|, 40 ps) [verify_seq ffee4f93b91b] | 14 |
| left_out.fa_1.ff_n40C_1v95 | kit pin-capacitance median <= 25 % | pin-capacitance median 39.868 % over 9 values, max 43.448 % [pincap eb1235f4d42a] > 25 % | 14 |
| left_out.sdfxtp_1.ff_n40C_1v95 | kit pin-capacitance median <= 25 %; every verification point within max(5 %, 2 ps) | pin-capacitance median 30.517 % over 12 values, max 33.744 % [pincap 8c4fd246760a] > 25 %; not judged: no verification record of this cell at this corner (reports/verify_seq.json) | 14 |
| left_out.dfxtp_1.ss_100C_1v60 | kit pin-capacitance median <= 25 %; kit table median <= the class bound (25 % at tt; ss/ff: + the corner term, docs/GATES.md); every verification point within max(5 %, 2 ps) | pin-capacitance median 29.922 % over 6 values, max 36.571 % [pincap 9b50a0d0c402] > 25 %; cell_rise median 40.685 % over 120 points (signed -40.685 %) [nldm 1eb530a6fc3e] > 30.802 %; cell_fall median 44.576 % over 120 points (signed -44.576 %) [nldm 1eb530a6fc3e] > 42.507 %; rise_constraint median 31.097 % over 36 points (signed -18.213 %) [constraint c395ff14a489] > 25 %; not judged: no verification record of this cell at this corner (reports/verify_seq.json) | 14 |
| left_out.dlxtp_1.ss_100C_1v60 | kit table median <= the class bound (25 % at tt; ss/ff: + the corner term, docs/GATES.md); every verification point within max(5 %, 2 ps) | cell_rise median 38.247 % over 240 points (signed -38.247 %) [nldm 8e6623bb2d8a] > 30.802 %; rise_constraint median 48.243 % over 36 points (signed -36.355 %) [constraint d338439b1a5c] > 25 %; not judged: no verification record of this cell at this corner (reports/verify_seq.json) | 14 |
| left_out.ebufn_4.ss_100C_1v60 | every verification point within max(5 %, 2 ps) | three_state_disable: 9 of 446 points over max(5 %, 2 ps), worst -10.449 % of max(\|sim\|, 40 ps) [verify_seq 2c84b417af76] | 14 |
| left_out.fa_1.ss_100C_1v60 | kit pin-capacitance median <= 25 % | pin-capacitance median 39.85 % over 9 values, max 43.529 % [pincap 84dcfcedc026] > 25 % | 14 |
| left_out.sdfxtp_1.ss_100C_1v60 | kit pin-capacitance median <= 25 %; kit table median <= the class bound (25 % at tt; ss/ff: + the corner term, docs/GATES.md); every verification point within max(5 %, 2 ps) | pin-capacitance median 28.292 % over 12 values, max 33.112 % [pincap 5ab9507d7c15] > 25 %; cell_rise median 40.359 % over 120 points (signed -40.359 %) [nldm 9491b3faef8d] > 30.802 %; cell_fall median 44.49 % over 120 points (signed -44.49 %) [nldm 9491b3faef8d] > 42.507 %; rise_constraint median 32.084 % over 100 points (signed 1.793 %) [constraint 5567b7355bed] > 25 %; fall_constraint median 35.091 % over 100 points (signed -15.573 %) [constraint 5567b7355bed] > 25 %; not judged: no verification record of this cell at this corner (reports/verify_seq.json) | 14 |
| left_out.inv_1.tt_025C_0v20 | every verification point within max(5 %, 2 ps) | cell_fall: 32 of 227 points over max(5 %, 2 ps), worst -421.629 % of max(\|sim\|, 40 ps) [verify 8b7a7c4d5dde]; fall_transition: 5 of 227 points over max(5 %, 2 ps), worst 8.302 % of max(\|sim\|, 40 ps) [verify 8b7a7c4d5dde] | 14 |
| left_out.dfxtp_1.tt_025C_1v80 | kit pin-capacitance median <= 25 %; kit table median <= the class bound (25 % at tt; ss/ff: + the corner term, docs/GATES.md); every verification point within max(5 %, 2 ps) | pin-capacitance median 32.901 % over 6 values, max 36.008 % [pincap 699342ddb895] > 25 %; cell_rise median 27.507 % over 120 points (signed -27.507 %) [nldm 618e80127266] > 25 %; cell_fall median 36.887 % over 120 points (signed -36.887 %) [nldm 618e80127266] > 25 %; rise_constraint median 41.363 % over 36 points (signed -14.047 %) [constraint 1563ef9bd0f4] > 25 %; setup: 6 of 58 points over max(5 %, 2 ps), worst 19.722 % of max(\|sim\|, 40 ps) [verify_seq 851f89ad4ed2]; hold: 6 of 58 points over max(5 %, 2 ps), worst -19.757 % of max(\|sim\|, 40 ps) [verify_seq dc2217eaf07d]; min_pulse_width: 3 of 22 points over max(5 %, 2 ps), worst 16.339 % of max(\|sim\|, 40 ps) [verify_seq 634aed860fed] | 14 |
| left_out.dlxtp_1.tt_025C_1v80 | kit pin-capacitance median <= 25 %; kit table median <= the class bound (25 % at tt; ss/ff: + the corner term, docs/GATES.md); every verification point within max(5 %, 2 ps) | pin-capacitance median 26.696 % over 6 values, max 28.059 % [pincap 57bbc978839e] > 25 %; rise_constraint median 42.168 % over 36 points (signed -25.539 %) [constraint 33375b91ca47] > 25 %; setup: 3 of 58 points over max(5 %, 2 ps), worst 12.732 % of max(\|sim\|, 40 ps) [verify_seq 586e57f864f5]; hold: 4 of 58 points over max(5 %, 2 ps), worst -10.788 % of max(\|sim\|, 40 ps) [verify_seq 53ecaa6b6455]; min_pulse_width: 4 of 11 points over max(5 %, 2 ps), worst 17.205 % of max(\|sim\|, 40 ps) [verify_seq fb7e170ac212] | 14 |
| left_out.fa_1.tt_025C_1v80 | kit pin-capacitance median <= 25 % | pin-capacitance median 39.458 % over 9 values, max 43.206 % [pincap da928edf5fe5] > 25 % | 14 |
| left_out.sdfxtp_1.tt_025C_1v80 | kit pin-capacitance median <= 25 %; kit table median <= the class bound (25 % at tt; ss/ff: + the corner term, docs/GATES.md); every verification point within max(5 %, 2 ps) | pin-capacitance median 27.904 % over 12 values, max 33.593 % [pincap e67404c851e6] > 25 %; cell_rise median 27.458 % over 120 points (signed -27.458 %) [nldm 9e295f9d9212] > 25 %; cell_fall median 36.759 % over 120 points (signed -36.759 %) [nldm 9e295f9d9212] > 25 %; rise_constraint median 32.118 % over 100 points (signed -11.927 %) [constraint 69cf3be8a637] > 25 %; setup: 12 of 174 points over max(5 %, 2 ps), worst 14.424 % of max(\|sim\|, 40 ps) [verify_seq f7ec84f0c600]; hold: 16 of 174 points over max(5 %, 2 ps), worst -23.45 % of max(\|sim\|, 40 ps) [verify_seq ee4d490b645c]; min_pulse_width: 5 of 22 points over max(5 %, 2 ps), worst 12.667 % of max(\|sim\|, 40 ps) [verify_seq 735a909e1225] | 14 |
<!-- /left_out -->

## Not built yet

Every part of the mission's scope (scope.json) that the project does not build today, with what
exists and what is missing. The rows are checked against scope.json and against what the
committed reports/, samples/ and the Makefile build (`python -m recapo.unmet --not-built` prints
the rows that must stand): a row stays while its part is missing, and goes when it is built.

| part | mission asks | built today | issue |
|---|---|---|---|
| devices.nfet_01v8 | LUT of cgg/cgs/cgd/cgb vs Vgs, Vds, Vbs (0, a reverse bias, +0.2 V), W (>= 5 values, 0.42 .. >= 5 um), L (Lmin, 2 Lmin, 4 Lmin; Lmin 0.15 um), corner (tt, ss, ff) and T (-40, 25, 125 C), cross-checked against charge sweeps, with a fit | built: W 0.42, 0.65 um at L 0.15 um, Vbs 0 V, tt 25 C; missing: ss, ff; -40, 125 C; W 1 um; a W >= 5 um; >= 5 widths (2 built); L 0.3, 0.6 um; a reverse Vbs; Vbs +0.2 V | 8 |
| devices.nfet_01v8_lvt | LUT of cgg/cgs/cgd/cgb vs Vgs, Vds, Vbs (0, a reverse bias, +0.2 V), W (>= 5 values, 0.42 .. >= 5 um), L (Lmin, 2 Lmin, 4 Lmin; Lmin 0.15 um), corner (tt, ss, ff) and T (-40, 25, 125 C), cross-checked against charge sweeps, with a fit | not built | 8 |
| devices.pfet_01v8 | LUT of cgg/cgs/cgd/cgb vs Vgs, Vds, Vbs (0, a reverse bias, +0.2 V), W (>= 5 values, 0.42 .. >= 5 um), L (Lmin, 2 Lmin, 4 Lmin; Lmin 0.15 um), corner (tt, ss, ff) and T (-40, 25, 125 C), cross-checked against charge sweeps, with a fit | not built | 8 |
| devices.pfet_01v8_hvt | LUT of cgg/cgs/cgd/cgb vs Vgs, Vds, Vbs (0, a reverse bias, +0.2 V), W (>= 5 values, 0.42 .. >= 5 um), L (Lmin, 2 Lmin, 4 Lmin; Lmin 0.15 um), corner (tt, ss, ff) and T (-40, 25, 125 C), cross-checked against charge sweeps, with a fit | built: W 0.42, 1 um at L 0.15 um, Vbs 0 V, tt 25 C; missing: ss, ff; -40, 125 C; W 0.65 um; a W >= 5 um; >= 5 widths (2 built); L 0.3, 0.6 um; a reverse Vbs; Vbs +0.2 V | 8 |
| devices.pfet_01v8_lvt | LUT of cgg/cgs/cgd/cgb vs Vgs, Vds, Vbs (0, a reverse bias, +0.2 V), W (>= 5 values, 0.42 .. >= 5 um), L (Lmin, 2 Lmin, 4 Lmin; Lmin 0.35 um), corner (tt, ss, ff) and T (-40, 25, 125 C), cross-checked against charge sweeps, with a fit | not built | 8 |
| devices.nfet_g5v0d10v5 | LUT of cgg/cgs/cgd/cgb vs Vgs, Vds, Vbs (0, a reverse bias, +0.2 V), W (>= 5 values, 0.42 .. >= 5 um), L (Lmin, 2 Lmin, 4 Lmin; Lmin 0.5 um), corner (tt, ss, ff) and T (-40, 25, 125 C), cross-checked against charge sweeps, with a fit | not built | 8 |
| devices.pfet_g5v0d10v5 | LUT of cgg/cgs/cgd/cgb vs Vgs, Vds, Vbs (0, a reverse bias, +0.2 V), W (>= 5 values, 0.42 .. >= 5 um), L (Lmin, 2 Lmin, 4 Lmin; Lmin 0.5 um), corner (tt, ss, ff) and T (-40, 25, 125 C), cross-checked against charge sweeps, with a fit | not built | 8 |
| devices.playback | each device's table or fit played back in ngspice as a behavioural gate-charge model beside BSIM4: gate charge and 50 % time within 5 % at every corner | not built | 8 |
| ratio.nfet_01v8/pfet_01v8 | equal rise/fall Wp/Wn or a stated finding at supplies 0.2, 0.25, 0.3, 0.35, 0.4, 0.5, 0.6, 0.8, 1, 1.2, 1.4, 1.6, 1.8 V, at -40, 25, 125 C and tt, ss, ff, with the fixed buffer and the self-similar FO4 driver | built: 0.2, 1.8 V at tt 25 C, fixed buffer; missing: supplies 0.25, 0.3, 0.35, 0.4, 0.5, 0.6, 0.8, 1, 1.2, 1.4, 1.6 V; -40, 125 C; ss, ff; the self-similar FO4 driver | 9 |
| ratio.nfet_01v8/pfet_01v8_hvt | equal rise/fall Wp/Wn or a stated finding at supplies 0.2, 0.25, 0.3, 0.35, 0.4, 0.5, 0.6, 0.8, 1, 1.2, 1.4, 1.6, 1.8 V, at -40, 25, 125 C and tt, ss, ff, with the fixed buffer and the self-similar FO4 driver | not built | 9 |
| ratio.nfet_01v8/pfet_01v8_lvt | equal rise/fall Wp/Wn or a stated finding at supplies 0.2, 0.25, 0.3, 0.35, 0.4, 0.5, 0.6, 0.8, 1, 1.2, 1.4, 1.6, 1.8 V, at -40, 25, 125 C and tt, ss, ff, with the fixed buffer and the self-similar FO4 driver | not built | 9 |
| ratio.nfet_01v8_lvt/pfet_01v8 | equal rise/fall Wp/Wn or a stated finding at supplies 0.2, 0.25, 0.3, 0.35, 0.4, 0.5, 0.6, 0.8, 1, 1.2, 1.4, 1.6, 1.8 V, at -40, 25, 125 C and tt, ss, ff, with the fixed buffer and the self-similar FO4 driver | not built | 9 |
| ratio.nfet_01v8_lvt/pfet_01v8_hvt | equal rise/fall Wp/Wn or a stated finding at supplies 0.2, 0.25, 0.3, 0.35, 0.4, 0.5, 0.6, 0.8, 1, 1.2, 1.4, 1.6, 1.8 V, at -40, 25, 125 C and tt, ss, ff, with the fixed buffer and the self-similar FO4 driver | not built | 9 |
| ratio.nfet_01v8_lvt/pfet_01v8_lvt | equal rise/fall Wp/Wn or a stated finding at supplies 0.2, 0.25, 0.3, 0.35, 0.4, 0.5, 0.6, 0.8, 1, 1.2, 1.4, 1.6, 1.8 V, at -40, 25, 125 C and tt, ss, ff, with the fixed buffer and the self-similar FO4 driver | not built | 9 |
| ratio.nfet_g5v0d10v5/pfet_g5v0d10v5 | equal rise/fall Wp/Wn or a stated finding at supplies 0.2, 0.25, 0.3, 0.35, 0.4, 0.5, 0.6, 0.8, 1, 1.2, 1.4, 1.6, 1.8 V and above 1.8 V up to the pair's rating, at -40, 25, 125 C and tt, ss, ff, with the fixed buffer and the self-similar FO4 driver | not built | 9 |
| corners.tt_n40C | every cell's Liberty at every supply 0.2-1.8 V (0.2, 0.25, 0.3, 0.35, 0.4, 0.5, 0.6, 0.8, 1, 1.2, 1.4, 1.6, 1.8 V) at tt, -40 C | not built | 16 |
| corners.tt_025C | every cell's Liberty at every supply 0.2-1.8 V (0.2, 0.25, 0.3, 0.35, 0.4, 0.5, 0.6, 0.8, 1, 1.2, 1.4, 1.6, 1.8 V) at tt, 25 C | built: 0.2, 1.8 V; missing: 0.25, 0.3, 0.35, 0.4, 0.5, 0.6, 0.8, 1, 1.2, 1.4, 1.6 V | 16 |
| corners.tt_125C | every cell's Liberty at every supply 0.2-1.8 V (0.2, 0.25, 0.3, 0.35, 0.4, 0.5, 0.6, 0.8, 1, 1.2, 1.4, 1.6, 1.8 V) at tt, 125 C | not built | 16 |
| corners.ss_n40C | every cell's Liberty at every supply 0.2-1.8 V (0.2, 0.25, 0.3, 0.35, 0.4, 0.5, 0.6, 0.8, 1, 1.2, 1.4, 1.6, 1.8 V) at ss, -40 C | not built | 16 |
| corners.ss_025C | every cell's Liberty at every supply 0.2-1.8 V (0.2, 0.25, 0.3, 0.35, 0.4, 0.5, 0.6, 0.8, 1, 1.2, 1.4, 1.6, 1.8 V) at ss, 25 C | not built | 16 |
| corners.ss_125C | every cell's Liberty at every supply 0.2-1.8 V (0.2, 0.25, 0.3, 0.35, 0.4, 0.5, 0.6, 0.8, 1, 1.2, 1.4, 1.6, 1.8 V) at ss, 125 C | not built | 16 |
| corners.ff_n40C | every cell's Liberty at every supply 0.2-1.8 V (0.2, 0.25, 0.3, 0.35, 0.4, 0.5, 0.6, 0.8, 1, 1.2, 1.4, 1.6, 1.8 V) at ff, -40 C | built: 1.95 V; missing: 0.2, 0.25, 0.3, 0.35, 0.4, 0.5, 0.6, 0.8, 1, 1.2, 1.4, 1.6, 1.8 V | 16 |
| corners.ff_025C | every cell's Liberty at every supply 0.2-1.8 V (0.2, 0.25, 0.3, 0.35, 0.4, 0.5, 0.6, 0.8, 1, 1.2, 1.4, 1.6, 1.8 V) at ff, 25 C | not built | 16 |
| corners.ff_125C | every cell's Liberty at every supply 0.2-1.8 V (0.2, 0.25, 0.3, 0.35, 0.4, 0.5, 0.6, 0.8, 1, 1.2, 1.4, 1.6, 1.8 V) at ff, 125 C | not built | 16 |
| extraction.mux2i_2 | Magic-extracted netlist with parasitic C, LVS-clean against the kit's schematic, truth table equal to the cell model's | not built | 17 |
| extraction.ebufn_4 | Magic-extracted netlist with parasitic C, LVS-clean against the kit's schematic, truth table equal to the cell model's | not built | 17 |
| extraction.sdfxtp_1 | Magic-extracted netlist with parasitic C, LVS-clean against the kit's schematic, truth table equal to the cell model's | not built | 17 |
| extraction.dlxtp_1 | Magic-extracted netlist with parasitic C, LVS-clean against the kit's schematic, truth table equal to the cell model's | not built | 17 |
| extraction.nor3_4 | Magic-extracted netlist with parasitic C, LVS-clean against the kit's schematic, truth table equal to the cell model's | not built | 17 |
| extraction.clkbuf_8 | Magic-extracted netlist with parasitic C, LVS-clean against the kit's schematic, truth table equal to the cell model's | not built | 17 |
| extraction.inv_1 | Magic-extracted netlist with parasitic C, LVS-clean against the kit's schematic, truth table equal to the cell model's | not built | 17 |
| extraction.nand2_1 | Magic-extracted netlist with parasitic C, LVS-clean against the kit's schematic, truth table equal to the cell model's | not built | 17 |
| extraction.dfxtp_1 | Magic-extracted netlist with parasitic C, LVS-clean against the kit's schematic, truth table equal to the cell model's | not built | 17 |
| extraction.library | a second library per corner from the extracted netlists (samples/recapo_hd_ext__<corner>.lib), every cell at kit median <= 10 % per table kind | built: extracted netlists of a221oi_1, fa_1; their pin charge at tt_025C_1v80 (a221oi_1, fa_1); missing: the extracted library and its 10 % gate at tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95, tt_025C_0v20 | 17 |
| fd_io.miller | Miller parts of the sky130_fd_io input buffers' pins | not built: no sky130_fd_io cell in the pin-charge reports | 14 |
| tid.delta_vt | a total-ionising-dose delta-VT drift of the devices | not built: no TID report (reports/tid.json) | 14 |
