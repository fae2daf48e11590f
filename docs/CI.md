# CI: how `make test` runs, and where its time goes

`.ci/run` installs libjemalloc2 if it is missing, runs `make test` and prints UNMET.md. `make test`
makes the venv and runs `tests/stages.sh`. The limits are 30 minutes on 8 cores and 60 on 2 (CI's
hard limit is 120). Issue 15 set the targets lower, 20 and 45, to leave room for the supply-ladder
corner and the extracted cells.

## Stages
`tests/stages.sh` runs pytest once per stage (a stage is a few test files), each stage in its own
process with its own count of ngspice starts (`RECAPO_RUNS_LOG`):

1. A warm-up: every default cell's truth deck at the CI corners, in one batch.
2. Group 1: runner, cell model, device LUT and fit, ratio.
3. Group 2: pin charge, NLDM axes, and the CI sample (`make -j candidates`).
4. Group 3: Liberty/QA/sign-off/verdicts, verification, paths.

The stages in a group run side by side. Group 3 starts when the CI sample is built and runs beside
the rest of the pin-charge stage, whose single long decks have nothing to wait for.

At the end, the script prints each stage's wall and CPU seconds beside its budget
(`tests/budget.tsv`, printed by `tests/budget.py`):
- A stage over its budget is marked OVER BUDGET, and CI still passes. The times of a shared machine
  vary, so the budget is a figure to report and keep, not an assertion.
- A stage without a budget, or a missing budget file, fails.

## One pool, nothing twice
- **Slots** (`recapo.sim.runner.slot`): ngspice, Yosys, OpenSTA, Magic and Netgen runs take one
  of `jobs()` slots. A slot is a flock on `work/slots/<k>`, shared by every process of the run
  (`RECAPO_SLOTS`). Stages side by side, and make stages side by side, each keep a thread pool, but
  together they never run more tools than the cores the run may use (`taskset`; `RECAPO_JOBS`
  overrides).
- **Deck locks**: a deck asked for by two workers at once runs once; the second waits on the
  deck's lock and reads the cache. Before this, the NLDM stage and the CI sample each ran the same
  three mux2i_2 table decks, 167 s of CPU.
- **Built once**: the CI candidates are built by `make candidates` once per run. Later stages see
  the mark in `RECAPO_BUILT` and read the same files. `tests/test_ci_sample.py` still checks that a
  second make starts no ngspice.
- **Trained once**: a device fit is trained once per LUT (`work/fits/`, keyed by the LUT's deck
  hashes, the seed, the fit module's text and the NumPy/SciPy versions). Before this, each of the
  14 prediction processes trained its own fits.
- **One BLAS thread per process** (Makefile). The work runs in parallel by decks and processes,
  and OpenBLAS's thread pool spun on the other workers' cores. Measured: the prediction of a221oi_1
  at tt_025C_1v80 took 61 s of CPU with the default threads on 6 cores, and 11 s with one.
- **jemalloc for ngspice** (`runner.allocator`). Reading the kit's model library
  (`sky130.lib.spice tt`) is most of a short deck's CPU, and glibc's malloc is about 40 % of that
  read (perf: `_int_malloc` 22 %, `malloc_consolidate` 7.5 %). Measured on a deck that only loads
  the library: 6.1 s of CPU with glibc, 3.0 s with jemalloc. On the same deck files: a truth deck
  took 5.1 s and 3.1 s, a pin-charge deck 8.8 s and 5.9 s, an NLDM table deck about 8 % less.
  Results are unchanged: 45 decks, two of each template family, were run again with jemalloc from
  the 8-core benchmark's run folders. Every `.meas` line and data file was byte-equal (the only
  differing log lines were ngspice's free-memory notes). `tests/test_runner.py` runs a truth deck
  both ways and compares the bits. The CI sample is also compared byte for byte with the committed
  samples, which were made with glibc. The allocator is therefore not part of a deck's hash.
  `RECAPO_MALLOC=system` turns it off.

## Measured (clean clones, empty HOME)

| run | commit | cores | `.ci/run` wall s | `make test` total s | CPU s | report |
|---|---|---|---:|---:|---:|---|
| before, plain .ci/run | b88e045 | 0,1 | - | 2706 | - | stage times below |
| before, bench | cd80db6 (b88e045 + bench) | 2-7 | 1321 | 1276 | 6213 | reports/ci_time__before_cpus2-7.md |
| intermediate, bench | 07c65a9 | 2,3 | - | 2576 | 4965 | reports/ci_time__try1_2core.md |
| intermediate, bench | 1e69802 | all 8 | 1087 | 1038 | 5419 | reports/ci_time__try2_8core.md |
| after, bench | e927ade | 0,1 | 2379 | 2325 | 4561 | reports/ci_time__2core.md |
| after, bench | f34f4d6 | all 8 | 818 | 776 | 4147 | reports/ci_time__8core.md |

Before (b88e045), stage times (wall s) on 2 cores: warm-up 78, runner 2, cell model 95, device 196,
ratio 206, pin charge 1428, NLDM 834, CI sample 1506, Liberty 565, verification 916, paths 56.
That is 2706 s in all, 950 passed. On 8 cores the same tree took 1312 s (stop 20's closing note:
warm-up 48, runner 2, cell 46, device 100, ratio 138, pin charge 698, NLDM 277, CI sample 670,
Liberty 266, verification 428, paths 33).

After, stage times (wall s; 2 cores at e927ade, 8 cores at f34f4d6, the same code but for the
stage table's heading and two 2-core budget figures): warm-up 62 / 23, runner 26 / 14, cell model
71 / 22, device 182 / 63, ratio 131 / 66, pin charge 1529 / 406, NLDM 1170 / 337, CI sample 1244 /
424, Liberty 790 / 194, verification 837 / 263, paths 371 / 38. On 2 cores the stages of a group
share the two cores, so a stage's wall includes its waits for slots; the CPU seconds say what each
costs. Both runs had the timing shims on PATH.

`bench/ci_time.sh [--cpus 0,1] [--label NAME]` runs `.ci/run` in a fresh clone with timing shims
for every ngspice/Yosys/OpenSTA/Magic/Netgen call and pytest's durations, and writes
`reports/ci_time__<label>.md`: per stage, per tool, per deck family and per test. It also lists
the decks started more than once. `bench/ci_tests.py BEFORE AFTER` lists the tests CI collects at
two commits (`reports/ci_tests.md`).

## Where the time still goes
ngspice is about 90 % of the CPU. The largest families are the verification decks (`seq_verify`,
`nldm_verify`), the flop's constraint bisections and the NLDM tables. Reading the model library is
still 3 s of CPU per deck with jemalloc, over about 400 decks. A deck that loaded only the models
it uses would read faster, but the deck text would change. That changes every deck hash and every
committed report and sample that cites one, so it needs a full regeneration (`make` on the
default set). It was not done here.

## Build throughput (issue 16: measure before scaling)
`bench/build_time.sh --corners "<corners>" [--cells "..."]` builds `make -j<cores> candidates` in
a fresh clone, with the same shims plus each call's start time. It writes
`reports/build_time__<label>.md`: wall, CPU, cores busy (CPU / (wall x cores)), ngspice starts and
CPU per cell and corner, how many tools ran at once, and the longest decks.

Run at tt_025C_0v40 on 8 cores (commit 3f66a11):
- **All eleven cells:** stopped in the pin-charge stage. ebufn_4's drive ladder fails its own
  check: deck seq_ladder [4324a3510fca], three_state_enable TE_B->Z with A=0, input fall, load
  point 12, Z = 0.3245 V at the edge, not within 5 % of the 0.4 V supply. One cell's failure stops
  the corner; the ladder build has to turn it into a left-out cell.
- **Without ebufn_4** (reports/build_time__tt_025C_0v40_no_ebufn_4.md): 1405 s of wall and 8726 s
  of CPU, 77.7 % of the cores busy (goal 90 %). sdfxtp_1's 25 constraint bisections take 5473 s of
  CPU (63 %), 300-400 s each. The cores are idle in the first quarter (mean 3.9 tools at once: the
  truth, speed and pin-charge stages run cell by cell before the tables start) and in the last
  (4.8: the tail of sdfxtp_1's bisections).
