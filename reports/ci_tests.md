# Tests CI runs: b88e04544e88 (before) and f34f4d6dc333 (after)

`bench/ci_tests.py b88e045 HEAD`: pytest's collection at each commit. 950 tests before, 967 after; 0 removed, 17 added.

| file | before | after |
|---|---:|---:|
| tests/test_cell.py | 33 | 33 |
| tests/test_cell_seq.py | 32 | 32 |
| tests/test_charge_check.py | 13 | 13 |
| tests/test_ci_budget.py | 0 | 8 |
| tests/test_ci_sample.py | 8 | 8 |
| tests/test_cv_fit.py | 14 | 14 |
| tests/test_cv_lut.py | 14 | 14 |
| tests/test_drive.py | 56 | 56 |
| tests/test_extract.py | 12 | 12 |
| tests/test_liberty.py | 42 | 42 |
| tests/test_path.py | 47 | 47 |
| tests/test_pin_charge.py | 13 | 13 |
| tests/test_pin_charge_seq.py | 42 | 42 |
| tests/test_predict.py | 24 | 24 |
| tests/test_qa.py | 33 | 33 |
| tests/test_ratio.py | 28 | 28 |
| tests/test_runner.py | 7 | 16 |
| tests/test_seq_liberty.py | 23 | 23 |
| tests/test_seq_signoff.py | 72 | 72 |
| tests/test_shipped_tables.py | 114 | 114 |
| tests/test_signoff.py | 56 | 56 |
| tests/test_unmet.py | 60 | 60 |
| tests/test_verdict.py | 79 | 79 |
| tests/test_verify.py | 72 | 72 |
| tests/test_verify_seq.py | 56 | 56 |

## Removed

none

## Added

- `tests/test_ci_budget.py::test_edges_each_column_and_order`
- `tests/test_ci_budget.py::test_every_stage_has_a_budget_within_the_targets`
- `tests/test_ci_budget.py::test_garbled_budget_is_an_error[no-total-row]`
- `tests/test_ci_budget.py::test_garbled_budget_is_an_error[not-a-number]`
- `tests/test_ci_budget.py::test_garbled_budget_is_an_error[spaces-not-tabs]`
- `tests/test_ci_budget.py::test_garbled_budget_is_an_error[stage-twice]`
- `tests/test_ci_budget.py::test_garbled_budget_is_an_error[two-fields]`
- `tests/test_ci_budget.py::test_missing_budget_or_stage_fails`
- `tests/test_runner.py::test_allocator_choice`
- `tests/test_runner.py::test_allocator_leaves_the_results_unchanged`
- `tests/test_runner.py::test_bad_jobs_count_is_an_error[-2]`
- `tests/test_runner.py::test_bad_jobs_count_is_an_error[0]`
- `tests/test_runner.py::test_bad_jobs_count_is_an_error[1.5]`
- `tests/test_runner.py::test_bad_jobs_count_is_an_error[two]`
- `tests/test_runner.py::test_one_slot_pool_across_processes`
- `tests/test_runner.py::test_same_deck_from_two_processes_runs_once`
- `tests/test_runner.py::test_slot_of_a_killed_holder_is_freed`
