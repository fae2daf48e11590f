# CI time: commit 07c65a985b85, cpus 2,3

`bench/ci_time.sh --cpus 2,3` at commit 07c65a9 (a fresh clone, cold cache, empty HOME, timing shims on PATH): `make test` exit 0, 957 passed, 0 failed, 2576 s (the stage table's total; the whole run's wall was not recorded: the benchmark script was edited while it ran and stopped before its report, which was then made by hand from the clone with bench/ci_time_report.py). An intermediate run: BLAS threads, fit cache, slot pool and deck locks, before jemalloc and the later grouping. Seconds; CPU is user + system of the stage's pytest and every tool it waited for; Python = CPU less the tools' CPU. The stage table printed 1 core: nproc read OMP_NUM_THREADS=1 (fixed since); the runner used both. The 2-core baseline (cores 0,1) shared the machine for its first 21 minutes.

## Stages

| stage | wall s | CPU s | ngspice calls | ngspice CPU s | yosys/sta/magic/netgen CPU s | Python CPU s |
|---|---:|---:|---:|---:|---:|---:|
| 0 truth decks side by side (cache only) | 71 | 121 | 25 | 120 | 0 | 1 |
| 1 runner and decks | 33 | 4 | 1 | 0 | 0 | 4 |
| cell model | 82 | 48 | 6 | 43 | 0 | 5 |
| 2 device LUT and fit | 183 | 143 | 23 | 107 | 0 | 36 |
| 3 ratio | 136 | 135 | 20 | 132 | 0 | 3 |
| 4 pin charge, prediction, extraction | 1351 | 734 | 52 | 609 | 0 | 124 |
| 5 NLDM axes and limits | 459 | 437 | 17 | 420 | 0 | 17 |
| 5 CI sample regenerated (fragments, candidates) | 1248 | 1449 | 99 | 1372 | 1 | 76 |
| 5 Liberty, QA, sign-off, verdicts | 786 | 454 | 70 | 318 | 9 | 128 |
| 5 verification against independent simulation | 970 | 1382 | 70 | 1327 | 0 | 55 |
| 5 paths, SPEF and SDF | 393 | 58 | 5 | 47 | 1 | 9 |
| **total** | 2576 | 4965 | | | | |

## Tool calls

| tool | calls | wall s (sum) | CPU s (sum) |
|---|---:|---:|---:|
| ngspice | 397 | 4759 | 4497 |
| yosys | 50 | 9 | 6 |
| sta | 62 | 6 | 4 |
| magic | 13 | 2 | 1 |
| netgen | 14 | 0 | 0 |

## ngspice decks by template family (top 20 by CPU)

| family | runs | CPU s | longest deck wall s |
|---|---:|---:|---:|
| seq_verify | 22 | 1006 | 109.3 |
| constraint | 6 | 655 | 160.8 |
| nldm_table | 11 | 602 | 132.5 |
| nldm_verify | 26 | 314 | 24.6 |
| pin_charge_seq | 15 | 298 | 133.6 |
| speed_probe | 45 | 272 | 17.3 |
| pin_charge | 30 | 240 | 23.7 |
| truth_table | 46 | 229 | 9.8 |
| seq_table | 2 | 190 | 119.3 |
| truth_seq | 26 | 151 | 8.8 |
| ratio_fo4 | 19 | 132 | 11.3 |
| pin_charge_seq_gate | 8 | 117 | 34.5 |
| chain_path | 4 | 47 | 20.4 |
| cv_sweep | 9 | 45 | 5.7 |
| qg_sweep | 9 | 44 | 8.2 |
| seq_ladder | 4 | 40 | 20.1 |
| drive_ladder | 2 | 26 | 13.0 |
| truth_tristate | 4 | 25 | 9.3 |
| nldm_check | 3 | 21 | 9.8 |
| qg_ramp | 4 | 19 | 5.2 |

Decks started more than once in this run: 1 (CPU of the repeats 0 s).
- 1e8912e50603cf3c [1e8912e50603]: 2 starts, 0.0 s CPU each; stages: 

## Tests (top 30 by duration)

| test | phase | s | tool CPU s inside |
|---|---|---:|---:|
| tests/test_ci_sample.py::test_regenerated_fragment_is_in_the_committed_sample[sky130_fd_sc_hd__a221oi_1-tt_025C_1v80] | setup | 1196.5 | 1373 |
| tests/test_pin_charge_seq.py::test_step_study | setup | 364.0 | 70 |
| tests/test_verify_seq.py::test_flop_subset_is_measured | setup | 325.6 | 534 |
| tests/test_drive.py::test_step_study_cli_meets_bound | setup | 294.2 | 336 |
| tests/test_pin_charge_seq.py::test_one_deck_per_cell_and_corner | call | 274.8 | 196 |
| tests/test_verify.py::test_ci_subset_meets_the_gate | setup | 238.9 | 262 |
| tests/test_pin_charge.py::test_extracted_netlist_at_nominal | call | 181.2 | 25 |
| tests/test_verify_seq.py::test_planted_setup_hold_swapped | call | 178.1 | 300 |
| tests/test_seq_signoff.py::test_seq_signoff_full_library[ff_n40C_1v95] | call | 141.3 | 21 |
| tests/test_predict.py::test_gate_part_within_bound[a221oi_1-tt_025C_1v80] | setup | 137.0 | 107 |
| tests/test_pin_charge_seq.py::test_gate_part_against_independent_estimates | setup | 133.0 | 117 |
| tests/test_path.py::test_path_error_per_edge[tt_025C_1v80] | setup | 126.3 | 48 |
| tests/test_qa.py::test_clean_sample_passes_qa[ss_100C_1v60] | call | 117.0 | 116 |
| tests/test_qa.py::test_clean_sample_passes_qa[ff_n40C_1v95] | call | 114.6 | 139 |
| tests/test_verify_seq.py::test_ci_subset_meets_the_gate | setup | 96.5 | 65 |
| tests/test_drive.py::test_sequential_cells_drive_no_faster_edge | call | 83.0 | 40 |
| tests/test_pin_charge_seq.py::test_unsettled_output_is_an_error | call | 78.3 | 6 |
| tests/test_verdict.py::test_ci_sample_verdicts_recomputed[tt_025C_1v80] | setup | 68.8 | 0 |
| tests/test_predict.py::test_qa_rule_d_flags_doubled_L_on_A1 | call | 66.3 | 53 |
| tests/test_verify_seq.py::test_planted_constraint_halved | call | 59.2 | 113 |
| tests/test_ratio.py::test_0v2_ratio_or_finding_with_bracket_ends | setup | 56.1 | 67 |
| tests/test_ci_sample.py::test_second_make_runs_no_ngspice | call | 49.5 | 0 |
| tests/test_charge_check.py::test_report_fields | setup | 48.1 | 46 |
| tests/test_seq_signoff.py::test_seq_signoff_full_library[tt_025C_0v20] | call | 43.9 | 0 |
| tests/test_seq_signoff.py::test_opensta_tristate_convention | call | 43.3 | 0 |
| tests/test_cell.py::test_speed_probe_one_deck_every_state | setup | 40.5 | 32 |
| tests/test_drive.py::test_fastest_edge_is_the_library_fastest | call | 39.1 | 19 |
| tests/test_seq_signoff.py::test_sdf_as_opensta_writes_it_misses | call | 38.5 | 0 |
| tests/test_ratio.py::test_ratio_found_at_1v8_and_balanced | setup | 37.7 | 43 |
| tests/test_cv_lut.py::test_pfet_01v8_and_other_wl_are_covered | call | 34.8 | 10 |

Tests timed: 541; tool calls logged: 536; unreadable log lines: 0
