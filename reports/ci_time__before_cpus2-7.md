# CI time: commit cd80db68a73f, cpus 2-7

`bench/ci_time.sh` (a fresh clone, cold cache, empty HOME): `make test` exit 0, 950 passed, 0 failed, 1321 s wall. Seconds; CPU is user + system of the stage's pytest and every tool it waited for; Python = CPU less the tools' CPU. The tree is b88e045 (issue 15's start) with only the benchmark and the CPU column of tests/stages.sh added; the 2-core baseline run (cores 0,1) shared the machine throughout.

## Stages

| stage | wall s | CPU s | ngspice calls | ngspice CPU s | yosys/sta/magic/netgen CPU s | Python CPU s |
|---|---:|---:|---:|---:|---:|---:|
| 0 truth decks side by side (cache only) | 42 | 134 | 25 | 132 | 0 | 2 |
| 1 runner and decks | 2 | 2 | 1 | 0 | 0 | 2 |
| cell model | 42 | 55 | 6 | 49 | 0 | 6 |
| 2 device LUT and fit | 101 | 305 | 23 | 123 | 0 | 182 |
| 3 ratio | 127 | 147 | 20 | 144 | 0 | 3 |
| 4 pin charge, prediction, extraction | 739 | 1748 | 59 | 711 | 1 | 1036 |
| 5 NLDM axes and limits | 296 | 484 | 17 | 466 | 0 | 18 |
| 5 CI sample regenerated (fragments, candidates) | 670 | 1746 | 102 | 1663 | 1 | 83 |
| 5 Liberty, QA, sign-off, verdicts | 275 | 417 | 70 | 296 | 6 | 114 |
| 5 verification against independent simulation | 368 | 1126 | 70 | 1071 | 0 | 55 |
| 5 paths, SPEF and SDF | 34 | 49 | 5 | 40 | 1 | 8 |
| **total** | 1276 | 6213 | | | | |

## Tool calls

| tool | calls | wall s (sum) | CPU s (sum) |
|---|---:|---:|---:|
| ngspice | 404 | 6910 | 4696 |
| yosys | 50 | 7 | 5 |
| sta | 62 | 5 | 3 |
| magic | 13 | 1 | 1 |
| netgen | 14 | 0 | 0 |

## ngspice decks by template family (top 20 by CPU)

| family | runs | CPU s | longest deck wall s |
|---|---:|---:|---:|
| seq_verify | 22 | 775 | 57.8 |
| nldm_table | 14 | 740 | 141.2 |
| constraint | 6 | 693 | 314.2 |
| pin_charge_seq | 17 | 363 | 182.1 |
| speed_probe | 45 | 336 | 23.9 |
| nldm_verify | 26 | 290 | 20.9 |
| pin_charge | 30 | 272 | 31.5 |
| truth_table | 46 | 259 | 13.2 |
| seq_table | 2 | 212 | 222.5 |
| truth_seq | 26 | 191 | 14.6 |
| ratio_fo4 | 19 | 144 | 15.1 |
| pin_charge_seq_gate | 8 | 100 | 43.1 |
| seq_ladder | 5 | 70 | 38.4 |
| qg_sweep | 9 | 51 | 10.4 |
| cv_sweep | 9 | 48 | 11.7 |
| chain_path | 4 | 40 | 19.9 |
| qg_ramp | 4 | 25 | 11.2 |
| drive_ladder | 2 | 24 | 16.4 |
| nldm_check | 3 | 21 | 14.3 |
| truth_tristate | 4 | 20 | 6.4 |

Decks started more than once in this run: 7 (CPU of the repeats 167 s).
- nldm_table/sky130_fd_sc_hd__mux2i_2/tt_025C_1v80/schematic/S [6f2b83acdbc8]: 2 starts, 46.5 s CPU each; stages: 5 CI sample regenerated (fragments, candidates); 5 NLDM axes and limits
- nldm_table/sky130_fd_sc_hd__mux2i_2/tt_025C_1v80/schematic/A1 [ac64de1ac4f6]: 2 starts, 42.7 s CPU each; stages: 5 CI sample regenerated (fragments, candidates); 5 NLDM axes and limits
- nldm_table/sky130_fd_sc_hd__mux2i_2/tt_025C_1v80/schematic/A0 [1a53a6db7325]: 2 starts, 39.2 s CPU each; stages: 5 CI sample regenerated (fragments, candidates); 5 NLDM axes and limits
- pin_charge_seq/sky130_fd_sc_hd__dfxtp_1/tt_025C_1v80/schematic [699342ddb895]: 2 starts, 17.1 s CPU each; stages: 4 pin charge, prediction, extraction; 5 CI sample regenerated (fragments, candidates)
- seq_ladder/sky130_fd_sc_hd__dfxtp_1/tt_025C_1v80/schematic [4ace63deb210]: 2 starts, 9.6 s CPU each; stages: 4 pin charge, prediction, extraction; 5 NLDM axes and limits
- pin_charge_seq/sky130_fd_sc_hd__dfxtp_1/tt_025C_0v20/schematic [d276348fbd0c]: 2 starts, 11.9 s CPU each; stages: 4 pin charge, prediction, extraction; 5 CI sample regenerated (fragments, candidates)
- 1e8912e50603cf3c [1e8912e50603]: 2 starts, 0.0 s CPU each; stages: 

## Tests (top 30 by duration)

| test | phase | s | tool CPU s inside |
|---|---|---:|---:|
| tests/test_ci_sample.py::test_regenerated_fragment_is_in_the_committed_sample[sky130_fd_sc_hd__a221oi_1-tt_025C_1v80] | setup | 632.8 | 1663 |
| tests/test_pin_charge_seq.py::test_one_deck_per_cell_and_corner | call | 224.0 | 262 |
| tests/test_predict.py::test_gate_part_within_bound[a221oi_1-tt_025C_1v80] | setup | 199.9 | 133 |
| tests/test_drive.py::test_step_study_cli_meets_bound | setup | 167.3 | 355 |
| tests/test_verify_seq.py::test_flop_subset_is_measured | setup | 132.1 | 445 |
| tests/test_predict.py::test_qa_rule_d_flags_doubled_L_on_A1 | call | 73.5 | 54 |
| tests/test_drive.py::test_sequential_cells_drive_no_faster_edge | call | 71.6 | 57 |
| tests/test_verify.py::test_ci_subset_meets_the_gate | setup | 64.8 | 246 |
| tests/test_ratio.py::test_0v2_ratio_or_finding_with_bracket_ends | setup | 63.2 | 78 |
| tests/test_pin_charge_seq.py::test_gate_part_against_independent_estimates | setup | 60.7 | 100 |
| tests/test_verify_seq.py::test_planted_setup_hold_swapped | call | 58.0 | 202 |
| tests/test_qa.py::test_clean_sample_passes_qa[ff_n40C_1v95] | call | 42.2 | 133 |
| tests/test_verify_seq.py::test_planted_constraint_halved | call | 41.9 | 75 |
| tests/test_pin_charge_seq.py::test_step_study | setup | 39.0 | 79 |
| tests/test_pin_charge.py::test_extracted_netlist_at_nominal | call | 39.0 | 30 |
| tests/test_ci_sample.py::test_second_make_runs_no_ngspice | call | 33.7 | 0 |
| tests/test_verify_seq.py::test_ci_subset_meets_the_gate | setup | 33.7 | 66 |
| tests/test_qa.py::test_clean_sample_passes_qa[ss_100C_1v60] | call | 33.4 | 108 |
| tests/test_ratio.py::test_ratio_found_at_1v8_and_balanced | setup | 31.0 | 40 |
| tests/test_verdict.py::test_ci_sample_verdicts_recomputed[tt_025C_1v80] | setup | 30.3 | 0 |
| tests/test_seq_signoff.py::test_seq_signoff_full_library[ff_n40C_1v95] | call | 25.9 | 17 |
| tests/test_drive.py::test_fastest_edge_is_the_library_fastest | call | 25.4 | 29 |
| tests/test_pin_charge.py::test_one_deck_per_cell_and_corner | call | 24.9 | 38 |
| tests/test_charge_check.py::test_report_fields | setup | 23.2 | 60 |
| tests/test_seq_signoff.py::test_seq_signoff_full_library[ss_100C_1v60] | call | 23.2 | 17 |
| tests/test_path.py::test_path_error_per_edge[tt_025C_1v80] | setup | 22.1 | 40 |
| tests/test_cell.py::test_speed_probe_one_deck_every_state | setup | 22.0 | 38 |
| tests/test_predict.py::test_prediction_uses_the_pins_own_devices | call | 19.1 | 0 |
| tests/test_ratio.py::test_main_fails_without_root[2.2-True] | call | 17.6 | 15 |
| tests/test_drive.py::test_drive_limits_and_axes[sky130_fd_sc_hd__a221oi_1] | setup | 17.4 | 24 |

Tests timed: 480; tool calls logged: 543; unreadable log lines: 0
