#!/usr/bin/env bash
# `make test`: pytest part by part, each timed (CI prints the times). The tests build the fixed
# CI sample themselves through the cached runner; the committed samples are only read.
# Stages in one group run side by side (each its own pytest process, its own count of ngspice
# starts in work/ngspice_runs.<n>.txt, its own run folders): most stages wait on chains of single
# decks or on Python, so alone they leave cores idle. The groups run one after the other. A stage
# that proves a rerun starts no ngspice counts only its own starts (RECAPO_RUNS_LOG), so a stage
# beside it cannot falsify that.
set -uo pipefail
cd "$(dirname "$0")/.."
PY=.venv/bin/python
stages=(
  "1 runner and decks:tests/test_runner.py tests/test_unmet.py tests/test_ci_budget.py"
  "cell model:tests/test_cell.py tests/test_cell_seq.py"
  "2 device LUT and fit:tests/test_cv_lut.py tests/test_charge_check.py tests/test_cv_fit.py"
  "3 ratio:tests/test_ratio.py"
  "4 pin charge, prediction, extraction:tests/test_pin_charge.py tests/test_pin_charge_seq.py tests/test_predict.py tests/test_extract.py"
  "5 NLDM axes and limits:tests/test_drive.py"
  "5 CI sample regenerated (fragments, candidates):tests/test_ci_sample.py"
  "5 Liberty, QA, sign-off, verdicts:tests/test_liberty.py tests/test_seq_liberty.py tests/test_qa.py tests/test_signoff.py tests/test_seq_signoff.py tests/test_shipped_tables.py tests/test_verdict.py"
  "5 verification against independent simulation:tests/test_verify.py tests/test_verify_seq.py"
  "5 paths, SPEF and SDF:tests/test_path.py"
)
# stage numbers (0-based, in the order above) in one group run side by side; "0+1" runs 0 then 1
# in one slot. The CI sample (make candidates: the flop's constraint decks are the longest) is
# built beside the pin-charge and NLDM stages, so the stages after it find it cached.
groups=("0+1 2 3" "4 5 6" "7 8 9")
# what each group waits for: "" = every stage started before it; else those stages only. The
# Liberty, verification and path stages read the CI sample (stage 6), not the pin-charge stage
# (4), whose long single decks then run on beside them (measured on 8 cores: stage 4 509 s,
# stage 6 395 s; bench/ci_time.sh). The runner's slot pool and deck locks keep the stages side
# by side from starting more ngspice runs than cores, or the same deck twice.
after=("" "" "6")
out=work/stages
mkdir -p "$out"
# one pool of ngspice/Yosys/OpenSTA slots (recapo.sim.runner.slot) for every stage side by side,
# and for tests that run in a work folder of their own
export RECAPO_SLOTS=$PWD/work/slots
# fixtures built once per run leave their mark here (tests/conftest.py: ci_candidates)
export RECAPO_BUILT=$PWD/$out
rm -f "$out"/* work/ngspice_runs.*.txt

run_stage() {       # index: pytest on its files, output and time into work/stages/<index>.*
  local i=$1 s=${stages[$1]} t0 r TIMEFORMAT='%U %S'
  t0=$(date +%s)
  # bash's time: the CPU seconds of pytest and every tool it waited for (no GNU time needed)
  { time RECAPO_RUNS_LOG="$PWD/work/ngspice_runs.$i.txt" $PY -m pytest -q -p no:cacheprovider \
      ${RECAPO_PYTEST_ARGS:-} ${s#*:} > "$out/$i.log" 2>&1 ; } 2> "$out/$i.cpu"
  r=$?
  echo "$r $(( $(date +%s) - t0 ))" > "$out/$i.rc"
}

T0=$(date +%s)
# Every default cell's truth deck at the CI corners in one batch first (the cache only: each
# stage's session fixture then finds them, instead of several stages running them at once).
t0=$(date +%s)
TIMEFORMAT='%U %S'
# (the CI corners: `make test` gives them as RECAPO_CORNERS)
[ -n "${RECAPO_CORNERS:-}" ] || { echo "RECAPO_CORNERS is not set: run the tests through make test"; exit 1; }
{ time RECAPO_RUNS_LOG="$PWD/work/ngspice_runs.warm.txt" $PY -c '
import os
from recapo.cell import truth
from recapo.cell.model import DEFAULT_CELLS
truth.prefetch([(c, k) for c in DEFAULT_CELLS for k in os.environ["RECAPO_CORNERS"].split()])' \
  > "$out/warm.log" 2>&1 ; } 2> "$out/warm.cpu" || { tail -n 30 "$out/warm.log"; echo "truth decks could not run"; exit 1; }
warm=$(( $(date +%s) - t0 ))
warm_cpu=$(awk '{printf "%d", $1 + $2}' "$out/warm.cpu")
declare -A pid_of=()
for n in "${!groups[@]}"; do
  if [ -z "${after[$n]}" ]; then
    [ ${#pid_of[@]} -eq 0 ] || wait "${pid_of[@]}"
  else
    for i in ${after[$n]}; do wait "${pid_of[$i]}"; done
  fi
  for slot in ${groups[$n]}; do
    ( for i in ${slot//+/ }; do run_stage "$i"; done ) &
    for i in ${slot//+/ }; do pid_of[$i]=$!; done
  done
done
wait

total_p=0; total_f=0; rc=0; rows=(); cpu_all=$warm_cpu
rows+=("$(printf '%d\t%d\t%s' "$warm" "$warm_cpu" "0 truth decks side by side (cache only)")")
for i in "${!stages[@]}"; do
  s=${stages[$i]}; name=${s%%:*}
  echo "==== stage: $name"
  if [ ! -f "$out/$i.rc" ]; then
    echo "stage did not run"; rc=1; total_f=$((total_f + 1)); continue
  fi
  read -r r secs < "$out/$i.rc"
  read -r u sy < "$out/$i.cpu" || { u=0; sy=0; }
  tail -n 40 "$out/$i.log"
  p=$(grep -Eo '[0-9]+ passed' "$out/$i.log" | tail -1 | grep -Eo '[0-9]+')
  f=$(grep -Eo '[0-9]+ (failed|errors?)' "$out/$i.log" | awk '{s+=$1} END {print s+0}')
  total_p=$((total_p + ${p:-0})); total_f=$((total_f + ${f:-0}))
  [ "$r" -eq 0 ] || rc=1
  cpu=$(awk -v u="$u" -v s="$sy" 'BEGIN {printf "%d", u + s}')
  cpu_all=$((cpu_all + cpu))
  rows+=("$(printf '%d\t%d\t%s' "$secs" "$cpu" "$name")")
done
# The budget: tests/budget.py beside tests/budget.tsv (a figure to report and keep, not an
# assertion; a stage without a budget, or no budget file, fails).
# the cores this run may use (taskset); not nproc, which reads OMP_NUM_THREADS (the Makefile sets 1)
ncores=$($PY -c 'import os; print(len(os.sched_getaffinity(0)))')
shown=(); for n in "${!groups[@]}"; do shown+=("[${groups[$n]}${after[$n]:+ after ${after[$n]}}]"); done
echo "==== stage times, wall and CPU (groups side by side: ${shown[*]}; $ncores cores)"
{ printf '%s\n' "${rows[@]}"; printf '%d\t%d\t%s\n' $(( $(date +%s) - T0 )) "$cpu_all" total; } \
  | $PY tests/budget.py "$ncores" || rc=1
echo "${total_p} passed, ${total_f} failed"
exit $rc
