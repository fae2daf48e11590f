# CI time: commit 1e69802155a2, cpus all 8

`bench/ci_time.sh` (a fresh clone, cold cache, empty HOME, timing shims on PATH): `.ci/run` exit 0, 965 passed, 0 failed, 1087 s wall. Seconds; CPU is user + system of the stage's pytest and every tool it waited for; Python = CPU less the tools' CPU. An intermediate run: BLAS threads, fit cache, slot pool, deck locks, candidates built once and by make -j; before jemalloc and the later grouping.

## Stages

| stage | wall s | CPU s | ngspice calls | ngspice CPU s | yosys/sta/magic/netgen CPU s | Python CPU s |
|---|---:|---:|---:|---:|---:|---:|
| 0 truth decks side by side (cache only) | 45 | 149 | 25 | 147 | 0 | 2 |
| 1 runner and decks | 7 | 5 | 1 | 0 | 0 | 5 |
| cell model | 34 | 58 | 6 | 51 | 0 | 7 |
| 2 device LUT and fit | 105 | 189 | 23 | 141 | 0 | 48 |
| 3 ratio | 121 | 162 | 20 | 159 | 0 | 3 |
| 4 pin charge, prediction, extraction | 509 | 811 | 58 | 671 | 0 | 140 |
| 5 NLDM axes and limits | 382 | 537 | 16 | 512 | 0 | 25 |
| 5 CI sample regenerated (fragments, candidates) | 395 | 1672 | 100 | 1584 | 1 | 87 |
| 5 Liberty, QA, sign-off, verdicts | 276 | 433 | 53 | 334 | 8 | 90 |
| 5 verification against independent simulation | 362 | 1350 | 53 | 1333 | 0 | 17 |
| 5 paths, SPEF and SDF | 55 | 53 | 5 | 43 | 2 | 9 |
| **total** | 1038 | 5419 | | | | |

## Tool calls

| tool | calls | wall s (sum) | CPU s (sum) |
|---|---:|---:|---:|
| ngspice | 369 | 5056 | 4978 |
| yosys | 50 | 6 | 6 |
| sta | 62 | 5 | 4 |
| magic | 8 | 1 | 1 |
| netgen | 9 | 0 | 0 |

## ngspice decks by template family (top 20 by CPU)

| family | runs | CPU s | longest deck wall s |
|---|---:|---:|---:|
| seq_verify | 22 | 983 | 75.6 |
| constraint | 6 | 722 | 183.9 |
| nldm_table | 11 | 700 | 134.9 |
| nldm_verify | 26 | 343 | 17.4 |
| pin_charge_seq | 15 | 339 | 126.9 |
| speed_probe | 45 | 321 | 18.9 |
| truth_table | 46 | 281 | 8.0 |
| pin_charge | 30 | 280 | 17.7 |
| seq_table | 2 | 218 | 134.4 |
| truth_seq | 26 | 177 | 9.7 |
| ratio_fo4 | 19 | 159 | 13.5 |
| pin_charge_seq_gate | 8 | 98 | 30.7 |
| seq_ladder | 4 | 61 | 29.8 |
| cv_sweep | 9 | 60 | 8.1 |
| qg_sweep | 9 | 56 | 7.0 |
| chain_path | 4 | 43 | 11.7 |
| drive_ladder | 2 | 33 | 18.6 |
| qg_ramp | 4 | 25 | 7.3 |
| truth_tristate | 4 | 24 | 7.7 |
| nldm_check | 3 | 23 | 10.9 |

Decks started more than once in this run: 1 (CPU of the repeats 0 s).
- 1e8912e50603cf3c [1e8912e50603]: 2 starts, 0.0 s CPU each; stages: 

## Tests (top 30 by duration)

| test | phase | s | tool CPU s inside |
|---|---|---:|---:|
| tests/test_ci_sample.py::test_regenerated_fragment_is_in_the_committed_sample[sky130_fd_sc_hd__a221oi_1-tt_025C_1v80] | setup | 367.2 | 1585 |
| tests/test_drive.py::test_step_study_cli_meets_bound | setup | 273.0 | 400 |
| tests/test_pin_charge_seq.py::test_one_deck_per_cell_and_corner | call | 150.3 | 235 |
| tests/test_pin_charge_seq.py::test_gate_part_against_independent_estimates | setup | 108.7 | 98 |
| tests/test_verify_seq.py::test_flop_subset_is_measured | setup | 96.0 | 545 |
| tests/test_qa.py::test_clean_sample_passes_qa[ff_n40C_1v95] | call | 78.1 | 145 |
| tests/test_verify_seq.py::test_planted_setup_hold_swapped | call | 75.8 | 264 |
| tests/test_predict.py::test_qa_rule_d_flags_doubled_L_on_A1 | call | 64.0 | 51 |
| tests/test_drive.py::test_sequential_cells_drive_no_faster_edge | call | 63.4 | 47 |
| tests/test_verify_seq.py::test_planted_constraint_halved | call | 62.1 | 113 |
| tests/test_ratio.py::test_0v2_ratio_or_finding_with_bracket_ends | setup | 60.8 | 87 |
| tests/test_predict.py::test_gate_part_within_bound[a221oi_1-tt_025C_1v80] | setup | 54.8 | 126 |
| tests/test_verify.py::test_ci_subset_meets_the_gate | setup | 46.1 | 293 |
| tests/test_verify_seq.py::test_ci_subset_meets_the_gate | setup | 36.0 | 67 |
| tests/test_pin_charge_seq.py::test_step_study | setup | 31.1 | 83 |
| tests/test_qa.py::test_clean_sample_passes_qa[ss_100C_1v60] | call | 30.7 | 128 |
| tests/test_ratio.py::test_ratio_found_at_1v8_and_balanced | setup | 28.8 | 44 |
| tests/test_ci_sample.py::test_second_make_runs_no_ngspice | call | 26.9 | 0 |
| tests/test_pin_charge.py::test_extracted_netlist_at_nominal | call | 24.9 | 23 |
| tests/test_verify_seq.py::test_planted_clock_q_rise_fall_swapped | call | 21.0 | 21 |
| tests/test_seq_signoff.py::test_seq_signoff_full_library[ff_n40C_1v95] | call | 20.7 | 19 |
| tests/test_charge_check.py::test_report_fields | setup | 20.6 | 62 |
| tests/test_seq_signoff.py::test_seq_signoff_full_library[ss_100C_1v60] | call | 20.3 | 19 |
| tests/test_liberty.py::test_nldm_point_independent_deck[C1->Y:negative_unate-fall-0-0] | call | 19.5 | 11 |
| tests/test_drive.py::test_drive_limits_and_axes[sky130_fd_sc_hd__a221oi_1] | setup | 19.4 | 33 |
| tests/test_pin_charge.py::test_one_deck_per_cell_and_corner | call | 18.6 | 38 |
| tests/test_verify.py::test_planted_wrong_timing_sense | call | 15.9 | 31 |
| tests/test_ratio.py::test_main_fails_without_root[2.2-True] | call | 15.7 | 16 |
| tests/test_cell.py::test_vmin_scan_brackets_the_finding | call | 14.3 | 14 |
| tests/test_path.py::test_path_error_per_edge[tt_025C_1v80] | setup | 13.7 | 43 |

Tests timed: 489; tool calls logged: 498; unreadable log lines: 0
