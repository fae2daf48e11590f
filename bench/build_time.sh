#!/usr/bin/env bash
# Benchmark, not a test: the throughput of a library build (issue 16: measure before scaling).
# It clones the committed HEAD into a fresh folder (a cold cache), puts timing shims for ngspice,
# yosys, sta, magic and netgen first on PATH (GNU time: wall, user and system seconds of every
# call, and its start time), runs `make -j<cores> candidates` for the given corners and cells, and
# writes the report (bench/build_time_report.py): wall, ngspice starts and CPU seconds per
# cell-corner, cores busy (CPU seconds / (wall x cores)) and what kept cores idle.
#
#   bench/build_time.sh --corners "tt_025C_0v40" [--cells "inv_1 nand2_1"] [--cpus 0-7] [--label NAME] [--keep]
#
# --cells defaults to the Makefile's CELLS. The clone is removed afterwards unless --keep. The
# exit status is make's; a failed build still gives a report of what ran.
set -uo pipefail
here=${RECAPO_BENCH_HERE:-$(cd "$(dirname "$0")/.." && pwd)}
if [ -z "${RECAPO_BENCH_HERE:-}" ]; then      # run from a copy: an edit during the run cannot break it
  copy=$(mktemp /tmp/build_time.XXXXXX.sh); cp "$0" "$copy"
  RECAPO_BENCH_HERE=$here exec bash "$copy" "$@"
fi
corners=""; cells=""; cpus=""; label=""; keep=0
while [ $# -gt 0 ]; do
  case $1 in
    --corners) corners=$2; shift 2 ;;
    --cells) cells=$2; shift 2 ;;
    --cpus) cpus=$2; shift 2 ;;
    --label) label=$2; shift 2 ;;
    --keep) keep=1; shift ;;
    *) echo "usage: $0 --corners LIST [--cells LIST] [--cpus LIST] [--label NAME] [--keep]" >&2; exit 2 ;;
  esac
done
[ -n "$corners" ] || { echo "give --corners" >&2; exit 2; }
unset RECAPO_JOBS
label=${label:-${corners// /_}}
clone=$(mktemp -d /tmp/recapo_build.XXXXXX)
git clone -q "$here" "$clone/recapo" || exit 2
shims=$clone/shims
log=$clone/tools.tsv
# one line per call: tool, wall, user, sys, start (epoch s), working folder
. "$here/bench/shims.sh"
make_shims "$shims" "$log" '$(date +%s.%N)\t$PWD' || exit 2
pin=(); [ -n "$cpus" ] && pin=(taskset -c "$cpus")
ncores=$("${pin[@]}" env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)
args=(RECAPO_CORNERS="$corners"); [ -n "$cells" ] && args+=(RECAPO_CELLS="$cells")
# the venv first, outside the timing
( cd "$clone/recapo" && HOME=$clone/home make -s setup ) > "$clone/setup.out" 2>&1 \
  || { cat "$clone/setup.out"; echo "bench: make setup failed" >&2; exit 2; }
t0=$(date +%s.%N)
# GNU time around make: the CPU of make, its Python stages and every tool they waited for
( cd "$clone/recapo" && HOME=$clone/home PATH="$shims:$PATH" "${pin[@]}" /usr/bin/time -f "%U %S" -o "$clone/make.cpu" \
    make -s -j"$ncores" candidates "${args[@]}" ) > "$clone/make.out" 2>&1
rc=$?
t1=$(date +%s.%N)
python3 "$clone/recapo/bench/build_time_report.py" --clone "$clone/recapo" --tools "$log" --t0 "$t0" --t1 "$t1" \
  --cores "$ncores" --make-cpu "$clone/make.cpu" --rc "$rc" --corners "$corners" --out "$here/reports/build_time__$label.md" || rc=2
tail -n 5 "$clone/make.out"
[ $keep -eq 1 ] && echo "clone kept: $clone" || rm -rf "$clone"
case $0 in /tmp/build_time.*.sh) rm -f "$0" ;; esac
exit $rc
