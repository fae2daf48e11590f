#!/usr/bin/env bash
# Benchmark, not a test: where CI's time goes, per stage, per test and per tool call.
# It clones the committed HEAD into a fresh folder (a cold cache, as on CI), puts timing shims
# for ngspice, yosys, sta, magic and netgen first on PATH (GNU time: wall, user and system
# seconds of every call, with the stage and the test that made it), runs `make test` there with
# pytest's per-test durations, and writes the report (bench/ci_time_report.py). It runs `.ci/run`
# (make test, then UNMET.md) with an empty HOME, as CI does.
#
#   bench/ci_time.sh [--cpus 0,1] [--label 2core] [--keep]
#
# --cpus pins the whole run (taskset -c; RECAPO_JOBS is left unset, so the runner uses the
# pinned cores); --label names the report, reports/ci_time__<label>.md. The clone is removed
# afterwards unless --keep. A failed run still gives a report, and this script's exit status is
# .ci/run's.
set -uo pipefail
here=${RECAPO_BENCH_HERE:-$(cd "$(dirname "$0")/.." && pwd)}
# run from a copy: bash reads a script as it goes, so an edit during the run would break it
if [ -z "${RECAPO_BENCH_HERE:-}" ]; then
  copy=$(mktemp /tmp/ci_time.XXXXXX.sh); cp "$0" "$copy"
  RECAPO_BENCH_HERE=$here exec bash "$copy" "$@"
fi
cpus=""; label=""; keep=0
while [ $# -gt 0 ]; do
  case $1 in
    --cpus) cpus=$2; shift 2 ;;
    --label) label=$2; shift 2 ;;
    --keep) keep=1; shift ;;
    *) echo "usage: $0 [--cpus LIST] [--label NAME] [--keep]" >&2; exit 2 ;;
  esac
done
unset RECAPO_JOBS
label=${label:-$( [ -n "$cpus" ] && echo "cpus${cpus//,/_}" || echo "$(env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)core" )}
clone=$(mktemp -d /tmp/recapo_bench.XXXXXX)
git clone -q "$here" "$clone/recapo" || exit 2
ln -sfn "$(cd "$here/.." && pwd)/shared" "$clone/shared"
shims=$clone/shims
log=$clone/tools.tsv
# one line per call: tool, wall, user, sys, stage (its runs log), test, working folder
. "$here/bench/shims.sh"
make_shims "$shims" "$log" '${RECAPO_RUNS_LOG##*/}\t${PYTEST_CURRENT_TEST:-}\t$PWD' || exit 2
home=$clone/home; mkdir -p "$home"
pin=(); [ -n "$cpus" ] && pin=(taskset -c "$cpus")
t0=$(date +%s)
( cd "$clone/recapo" && HOME=$home CI=true PATH="$shims:$PATH" RECAPO_PYTEST_ARGS="--durations=0" \
    "${pin[@]}" bash .ci/run ) > "$clone/make_test.out" 2>&1
rc=$?
wall=$(( $(date +%s) - t0 ))
python3 "$clone/recapo/bench/ci_time_report.py" --clone "$clone/recapo" --tools "$log" --wall "$wall" \
  --rc "$rc" --cpus "${cpus:-all $(env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)}" --out "$here/reports/ci_time__$label.md" || rc=2
tail -n 20 "$clone/make_test.out"
[ $keep -eq 1 ] && echo "clone kept: $clone" || rm -rf "$clone"

case $0 in /tmp/ci_time.*.sh) rm -f "$0" ;; esac
exit $rc
