# Accuracy gates and what the written library holds

Issue 14. The code is `recapo.liberty.verdict`; this page says what it does and why.

## The unit: a cell at a corner

Every functional cell is first written into a *candidate* library, `work/lib/candidate__<corner>.lib`
(`make candidates`: every fragment merged; not a library to use). The accuracy gates measure the
candidates. A cell that misses any gate at a corner is **left out** of that corner's written library,
`samples/recapo_hd__<corner>.lib`: absent, not `dont_use`. Leaving one arc out instead would make STA
treat that path as unconstrained, so the unit is the whole (cell, corner). A cell that does not work
at a corner (its truth record) is written as before: `dont_use`, measured pin capacitances, no arcs.

Each left-out cell stands in UNMET.md, part "Left out of the written library", by name, with the
gates it misses and the measured figures; `python -m recapo.liberty.verdict --unmet` writes those rows
from the committed verdicts. A corner whose timed path misses is left out whole
(`python -m recapo.liberty.verdict --path`).

## The gates

| gate | figure | bound | measured by |
|---|---|---|---|
| kit_pincap | median \|error\| of capacitance, rise_capacitance, fall_capacitance of every input pin against the kit's Liberty | 25 % at every shipped corner | `recapo.liberty.shipped` |
| kit_table.&lt;kind&gt; | median \|error\| per delay, transition and constraint table kind against the kit's tables | 25 % at tt; the class bound below at ss and ff | `recapo.liberty.shipped_tables` |
| verify.&lt;class&gt; | every point of the independent simulation within max(5 %, 2 ps) of the worst state, per arc class | 0 points over; a class with no point, or a cell with no record, is not judged and fails | `recapo.liberty.verify`, `recapo.liberty.verify_seq` |
| path (per corner) | \|STA − SPICE\| / SPICE per input edge on a ≥ 6-stage chain with SPEF wires | 10 % | `recapo.liberty.path_timing` |

The verdict of each corner is `reports/verdict__<corner>.json`: per cell every gate's figure, bound,
pass or fail, and deck hashes, plus the sha of each report it was read from. The merge
(`python -m recapo.liberty.writer merge`) reads it and refuses a fragment that has no verdict.

## The class bound at ss and ff

**Reason.** The kit's combined models spread less between corners than the shipped Liberty. The
tt, ss and ff sections of `libs.tech/combined/sky130.lib.spice` differ, for the 1.8 V fets, only
through `continuous/parameters_fet_<corner>.spice`. In `continuous/models_fet.spice` those
parameters reach the devices as a threshold shift (delvto), lint/wint and overlap caps. The lines
that would apply the mobility, saturation-velocity and oxide corner shifts (mulu0, mulvsat, deltox)
are commented out (read from the kit files; `../shared/FACTS.md`, "ngspice and the models").
Our ss tables therefore come out fast against the kit's ss tables, and our ff tables slow against
the kit's ff tables, on cells that agree at tt.

**Term.** The gate measures that spread on one reference cell, independent of the cell being
judged. The reference is inv_1: one stage, no internal wiring, so nothing but the device corner
moves its tables. Per (process corner, table kind):

    ours/kit = 1 + signed median error of that table kind of the reference cell
    term     = | 1 - (ours/kit at the corner) / (ours/kit at tt_025C_1v80) |
    bound    = min(25 % + term, 50 %)

inv_1 itself is judged with the term of nand2_1, the other single-stage cell, so that no bound
comes from the judged cell's own comparison. Only delay and transition kinds get a term. inv_1 has
no constraint tables, so setup, hold and min_pulse_width keep 25 %. Pin capacitances and tt also
keep 25 %. Every cell's figure is still reported against the flat 25 % in
`reports/shipped_tables.json` (`met` there is against 25 %).

The terms and bounds are in each `reports/verdict__<corner>.json` under `class_bounds`. They were
computed from `reports/shipped_tables.json`, which measured the candidate libraries, in
% (run: `python -m recapo.liberty.verdict`):

| corner | kind | inv_1 ours/kit tt | inv_1 ours/kit corner | term | bound (cells but inv_1) | nand2_1 term (inv_1's bound) |
|---|---|---|---|---|---|---|
| ss_100C_1v60 | cell_rise | 1.2128 | 1.1424 | 5.80 | 30.80 | 9.07 (34.07) |
| ss_100C_1v60 | cell_fall | 0.9400 | 0.7754 | 17.51 | 42.51 | 24.53 (49.53) |
| ss_100C_1v60 | rise_transition | 1.1254 | 1.0174 | 9.60 | 34.60 | 11.41 (36.41) |
| ss_100C_1v60 | fall_transition | 0.9468 | 0.8023 | 15.27 | 40.27 | 24.69 (49.69) |
| ff_n40C_1v95 | cell_rise | 1.2128 | 1.2763 | 5.24 | 30.24 | 7.10 (32.10) |
| ff_n40C_1v95 | cell_fall | 0.9400 | 1.0653 | 13.33 | 38.33 | 15.82 (40.82) |
| ff_n40C_1v95 | rise_transition | 1.1254 | 1.3413 | 19.18 | 44.18 | 19.02 (44.02) |
| ff_n40C_1v95 | fall_transition | 0.9468 | 0.9688 | 2.33 | 27.33 | 4.13 (29.13) |

An independent bench (not the project's code) found the same kind of term on inv_1 and nand2_1 at
all 16 shipped hd corners: ss cell_fall 0.82–0.88, ff cell_rise 1.07–1.14, ff cell_fall 1.11–1.18
(`../shared/FACTS.md`). It is a lead only; the bounds above come from the project's own runs.

## What CI checks

- The committed samples hold exactly the cells whose committed verdicts are `written` or
  `dont_use` (tests/test_verdict.py).
- Every cell written passes every kit gate when the gate is run on the written file itself
  (tests/test_signoff.py, tests/test_shipped_tables.py). The verification subset runs on the
  written tt library (tests/test_verify.py, tests/test_verify_seq.py), and the timed paths run on
  the written libraries (tests/test_path.py). Each of these fails CI when missed.
- The verdicts of the fixed CI sample are recomputed (tests/test_verdict.py). The kit gates are
  recomputed from the fragments CI regenerates. The verification figures come from the committed
  full-run reports: CI runs only the subset.
- Patched copies: a writer that writes a left-out cell anyway makes the kit gate fail on its
  library. A verdict with one cell dropped makes the merge fail.
