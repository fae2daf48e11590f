# CI time: commit e927ade488ea, cpus 0,1

`bench/ci_time.sh` (a fresh clone, cold cache, empty HOME, timing shims on PATH): `.ci/run` exit 0, 967 passed, 0 failed, 2379 s wall. Seconds; CPU is user + system of the stage's pytest and every tool it waited for; Python = CPU less the tools' CPU.

## Stages

| stage | wall s | CPU s | ngspice calls | ngspice CPU s | yosys/sta/magic/netgen CPU s | Python CPU s |
|---|---:|---:|---:|---:|---:|---:|
| 0 truth decks side by side (cache only) | 62 | 104 | 25 | 102 | 0 | 2 |
| 1 runner and decks | 26 | 17 | 1 | 0 | 0 | 17 |
| cell model | 71 | 46 | 6 | 38 | 0 | 8 |
| 2 device LUT and fit | 182 | 135 | 23 | 85 | 0 | 50 |
| 3 ratio | 131 | 117 | 20 | 113 | 0 | 4 |
| 4 pin charge, prediction, extraction | 1529 | 703 | 53 | 570 | 0 | 133 |
| 5 NLDM axes and limits | 1170 | 475 | 16 | 448 | 0 | 27 |
| 5 CI sample regenerated (fragments, candidates) | 1244 | 1460 | 99 | 1347 | 1 | 112 |
| 5 Liberty, QA, sign-off, verdicts | 790 | 293 | 53 | 189 | 9 | 96 |
| 5 verification against independent simulation | 837 | 1166 | 53 | 1147 | 0 | 19 |
| 5 paths, SPEF and SDF | 371 | 45 | 5 | 33 | 2 | 10 |
| **total** | 2325 | 4561 | | | | |

## Tool calls

| tool | calls | wall s (sum) | CPU s (sum) |
|---|---:|---:|---:|
| ngspice | 367 | 4450 | 4086 |
| yosys | 50 | 8 | 6 |
| sta | 62 | 7 | 4 |
| magic | 8 | 2 | 1 |
| netgen | 9 | 0 | 0 |

## ngspice decks by template family (top 20 by CPU)

| family | runs | CPU s | longest deck wall s |
|---|---:|---:|---:|
| seq_verify | 22 | 906 | 64.5 |
| constraint | 6 | 691 | 175.6 |
| nldm_table | 11 | 644 | 113.3 |
| pin_charge_seq | 15 | 336 | 163.2 |
| nldm_verify | 26 | 237 | 28.6 |
| speed_probe | 45 | 198 | 16.4 |
| seq_table | 2 | 194 | 114.1 |
| truth_table | 48 | 177 | 9.2 |
| pin_charge | 30 | 170 | 11.6 |
| ratio_fo4 | 19 | 113 | 13.1 |
| truth_seq | 26 | 107 | 8.0 |
| pin_charge_seq_gate | 8 | 89 | 33.2 |
| seq_ladder | 4 | 39 | 24.6 |
| cv_sweep | 9 | 36 | 7.1 |
| qg_sweep | 9 | 35 | 7.5 |
| chain_path | 4 | 33 | 9.7 |
| drive_ladder | 2 | 23 | 15.6 |
| qg_ramp | 4 | 15 | 4.0 |
| truth_tristate | 4 | 14 | 4.3 |
| nldm_check | 3 | 12 | 6.5 |

Decks started more than once in this run: 2 (CPU of the repeats 11 s).
- truth_table/sky130_fd_sc_hd__nand2_1/tt_025C_1v80/schematic [76c6b682d9d0]: 3 starts, 4.1 s CPU each; stages: ; 0 truth decks side by side (cache only)
- 1e8912e50603cf3c [1e8912e50603]: 2 starts, 0.0 s CPU each; stages: 

## Tests (top 30 by duration)

| test | phase | s | tool CPU s inside |
|---|---|---:|---:|
| tests/test_ci_sample.py::test_regenerated_fragment_is_in_the_committed_sample[sky130_fd_sc_hd__a221oi_1-tt_025C_1v80] | setup | 1198.4 | 1348 |
| tests/test_drive.py::test_step_study_cli_meets_bound | setup | 972.1 | 376 |
| tests/test_pin_charge_seq.py::test_gate_part_against_independent_estimates | setup | 572.0 | 89 |
| tests/test_pin_charge_seq.py::test_one_deck_per_cell_and_corner | call | 390.6 | 259 |
| tests/test_verify_seq.py::test_flop_subset_is_measured | setup | 334.8 | 526 |
| tests/test_verify.py::test_ci_subset_meets_the_gate | setup | 213.6 | 197 |
| tests/test_qa.py::test_clean_sample_passes_qa[ff_n40C_1v95] | call | 211.5 | 91 |
| tests/test_predict.py::test_gate_part_within_bound[a221oi_1-tt_025C_1v80] | setup | 141.8 | 74 |
| tests/test_verify_seq.py::test_planted_setup_hold_swapped | call | 127.4 | 245 |
| tests/test_predict.py::test_qa_rule_d_flags_doubled_L_on_A1 | call | 123.0 | 33 |
| tests/test_qa.py::test_clean_sample_passes_qa[ss_100C_1v60] | call | 115.8 | 66 |
| tests/test_pin_charge_seq.py::test_step_study | setup | 100.4 | 69 |
| tests/test_drive.py::test_sequential_cells_drive_no_faster_edge | call | 73.4 | 33 |
| tests/test_pin_charge.py::test_one_deck_per_cell_and_corner | call | 72.7 | 24 |
| tests/test_seq_signoff.py::test_seq_signoff_full_library[ff_n40C_1v95] | call | 69.0 | 10 |
| tests/test_ratio.py::test_0v2_ratio_or_finding_with_bracket_ends | setup | 68.5 | 66 |
| tests/test_path.py::test_path_error_per_edge[tt_025C_1v80] | setup | 62.7 | 33 |
| tests/test_verify_seq.py::test_ci_subset_meets_the_gate | setup | 59.8 | 54 |
| tests/test_seq_signoff.py::test_unmodified_copy_passes | call | 57.9 | 0 |
| tests/test_drive.py::test_fastest_edge_is_the_library_fastest | call | 53.2 | 16 |
| tests/test_cell.py::test_speed_probe_one_deck_every_state | setup | 49.5 | 30 |
| tests/test_verify_seq.py::test_planted_constraint_halved | call | 45.1 | 82 |
| tests/test_path.py::test_path_error_per_edge_from_committed_spice[ss_100C_1v60] | call | 43.9 | 0 |
| tests/test_ci_sample.py::test_second_make_runs_no_ngspice | call | 42.9 | 0 |
| tests/test_seq_signoff.py::test_seq_signoff[tt_025C_1v80] | call | 42.0 | 0 |
| tests/test_seq_signoff.py::test_seq_signoff[ss_100C_1v60] | call | 40.2 | 0 |
| tests/test_cv_lut.py::test_grid_and_shapes | setup | 39.0 | 17 |
| tests/test_drive.py::test_drive_limits_and_axes[sky130_fd_sc_hd__a221oi_1] | setup | 38.9 | 23 |
| tests/test_ratio.py::test_ratio_found_at_1v8_and_balanced | setup | 36.9 | 31 |
| tests/test_cv_lut.py::test_pfet_01v8_and_other_wl_are_covered | call | 34.5 | 8 |

Tests timed: 585; tool calls logged: 496; unreadable log lines: 0
