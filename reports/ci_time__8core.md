# CI time: commit f34f4d6dc333, cpus all 8

`bench/ci_time.sh` (a fresh clone, cold cache, empty HOME, timing shims on PATH): `.ci/run` exit 0, 967 passed, 0 failed, 818 s wall. Seconds; CPU is user + system of the stage's pytest and every tool it waited for; Python = CPU less the tools' CPU.

## Stages

| stage | wall s | CPU s | ngspice calls | ngspice CPU s | yosys/sta/magic/netgen CPU s | Python CPU s |
|---|---:|---:|---:|---:|---:|---:|
| 0 truth decks side by side (cache only) | 23 | 79 | 25 | 77 | 0 | 2 |
| 1 runner and decks | 14 | 12 | 1 | 0 | 0 | 12 |
| cell model | 22 | 35 | 6 | 30 | 0 | 5 |
| 2 device LUT and fit | 63 | 108 | 23 | 70 | 0 | 38 |
| 3 ratio | 66 | 91 | 20 | 89 | 0 | 2 |
| 4 pin charge, prediction, extraction | 406 | 638 | 58 | 498 | 0 | 140 |
| 5 NLDM axes and limits | 337 | 457 | 16 | 436 | 0 | 21 |
| 5 CI sample regenerated (fragments, candidates) | 424 | 1428 | 100 | 1341 | 1 | 86 |
| 5 Liberty, QA, sign-off, verdicts | 194 | 263 | 53 | 171 | 9 | 83 |
| 5 verification against independent simulation | 263 | 999 | 53 | 984 | 0 | 15 |
| 5 paths, SPEF and SDF | 38 | 37 | 5 | 28 | 1 | 7 |
| **total** | 776 | 4147 | | | | |

## Tool calls

| tool | calls | wall s (sum) | CPU s (sum) |
|---|---:|---:|---:|
| ngspice | 373 | 3803 | 3733 |
| yosys | 50 | 6 | 6 |
| sta | 62 | 5 | 4 |
| magic | 8 | 1 | 1 |
| netgen | 9 | 0 | 0 |

## ngspice decks by template family (top 20 by CPU)

| family | runs | CPU s | longest deck wall s |
|---|---:|---:|---:|
| seq_verify | 22 | 766 | 63.9 |
| constraint | 6 | 687 | 173.3 |
| nldm_table | 11 | 624 | 117.8 |
| pin_charge_seq | 15 | 285 | 131.9 |
| nldm_verify | 26 | 214 | 10.9 |
| seq_table | 2 | 201 | 124.1 |
| speed_probe | 45 | 178 | 13.7 |
| pin_charge | 30 | 158 | 9.6 |
| truth_table | 48 | 152 | 4.5 |
| truth_seq | 26 | 102 | 5.8 |
| ratio_fo4 | 19 | 89 | 8.5 |
| pin_charge_seq_gate | 8 | 82 | 27.9 |
| seq_ladder | 4 | 43 | 25.8 |
| cv_sweep | 9 | 30 | 4.0 |
| chain_path | 4 | 28 | 8.2 |
| qg_sweep | 9 | 27 | 3.5 |
| drive_ladder | 2 | 17 | 11.1 |
| qg_ramp | 4 | 12 | 3.7 |
| truth_tristate | 4 | 12 | 3.7 |
| nldm_check | 3 | 11 | 5.2 |

Decks started more than once in this run: 2 (CPU of the repeats 7 s).
- truth_table/sky130_fd_sc_hd__nand2_1/tt_025C_1v80/schematic [76c6b682d9d0]: 3 starts, 2.7 s CPU each; stages: ; 0 truth decks side by side (cache only)
- 1e8912e50603cf3c [1e8912e50603]: 2 starts, 0.0 s CPU each; stages: 

## Tests (top 30 by duration)

| test | phase | s | tool CPU s inside |
|---|---|---:|---:|
| tests/test_ci_sample.py::test_regenerated_fragment_is_in_the_committed_sample[sky130_fd_sc_hd__a221oi_1-tt_025C_1v80] | setup | 397.5 | 1342 |
| tests/test_drive.py::test_step_study_cli_meets_bound | setup | 253.2 | 367 |
| tests/test_pin_charge_seq.py::test_one_deck_per_cell_and_corner | call | 163.4 | 204 |
| tests/test_verify_seq.py::test_flop_subset_is_measured | setup | 73.0 | 412 |
| tests/test_verify_seq.py::test_planted_setup_hold_swapped | call | 64.2 | 235 |
| tests/test_drive.py::test_sequential_cells_drive_no_faster_edge | call | 53.3 | 36 |
| tests/test_pin_charge_seq.py::test_gate_part_against_independent_estimates | setup | 52.5 | 82 |
| tests/test_qa.py::test_clean_sample_passes_qa[ff_n40C_1v95] | call | 49.4 | 73 |
| tests/test_verify_seq.py::test_planted_constraint_halved | call | 45.5 | 78 |
| tests/test_predict.py::test_qa_rule_d_flags_doubled_L_on_A1 | call | 43.9 | 30 |
| tests/test_predict.py::test_gate_part_within_bound[a221oi_1-tt_025C_1v80] | setup | 42.4 | 76 |
| tests/test_ratio.py::test_0v2_ratio_or_finding_with_bracket_ends | setup | 33.1 | 50 |
| tests/test_pin_charge_seq.py::test_step_study | setup | 30.6 | 59 |
| tests/test_verify.py::test_ci_subset_meets_the_gate | setup | 28.3 | 183 |
| tests/test_ci_sample.py::test_second_make_runs_no_ngspice | call | 25.1 | 0 |
| tests/test_verify_seq.py::test_ci_subset_meets_the_gate | setup | 19.1 | 41 |
| tests/test_qa.py::test_clean_sample_passes_qa[ss_100C_1v60] | call | 16.8 | 67 |
| tests/test_pin_charge.py::test_extracted_netlist_at_nominal | call | 14.7 | 13 |
| tests/test_ratio.py::test_ratio_found_at_1v8_and_balanced | setup | 13.9 | 23 |
| tests/test_seq_signoff.py::test_seq_signoff_full_library[ff_n40C_1v95] | call | 12.9 | 12 |
| tests/test_pin_charge.py::test_one_deck_per_cell_and_corner | call | 12.9 | 24 |
| tests/test_verify_seq.py::test_planted_clock_q_rise_fall_swapped | call | 12.7 | 13 |
| tests/test_cell.py::test_speed_probe_one_deck_every_state | setup | 12.7 | 24 |
| tests/test_drive.py::test_drive_limits_and_axes[sky130_fd_sc_hd__a221oi_1] | setup | 11.9 | 17 |
| tests/test_liberty.py::test_nldm_point_independent_deck[C1->Y:negative_unate-fall-0-0] | call | 11.2 | 5 |
| tests/test_verify.py::test_planted_wrong_timing_sense | call | 11.1 | 20 |
| tests/test_seq_signoff.py::test_seq_signoff_full_library[ss_100C_1v60] | call | 10.5 | 9 |
| tests/test_path.py::test_path_error_per_edge[tt_025C_1v80] | setup | 9.6 | 28 |
| tests/test_path.py::test_spef_header_rc_and_opensta_reads_it[tt_025C_1v80] | call | 8.2 | 0 |
| tests/test_runner.py::test_allocator_leaves_the_results_unchanged | call | 7.7 | 7 |

Tests timed: 482; tool calls logged: 502; unreadable log lines: 0
