#!/usr/bin/env bash
# `make test`: pytest part by part, each timed (CI prints the times). The tests build the fixed
# CI sample themselves through the cached runner; the committed samples are only read.
set -uo pipefail
cd "$(dirname "$0")/.."
PY=.venv/bin/python
stages=(
  "1 runner and decks:tests/test_runner.py tests/test_unmet.py"
  "cell model:tests/test_cell.py tests/test_cell_seq.py"
  "2 device LUT and fit:tests/test_cv_lut.py tests/test_charge_check.py tests/test_cv_fit.py"
  "3 ratio:tests/test_ratio.py"
  "4 pin charge, prediction, extraction:tests/test_pin_charge.py tests/test_pin_charge_seq.py tests/test_predict.py tests/test_extract.py"
  "5 NLDM axes and limits:tests/test_drive.py"
  "5 Liberty, QA, sign-off:tests/test_liberty.py tests/test_seq_liberty.py tests/test_qa.py tests/test_signoff.py tests/test_seq_signoff.py tests/test_shipped_tables.py tests/test_ci_sample.py tests/test_verdict.py"
  "5 verification against independent simulation:tests/test_verify.py tests/test_verify_seq.py"
  "5 paths, SPEF and SDF:tests/test_path.py"
)
total_p=0; total_f=0; rc=0; times=()
for s in "${stages[@]}"; do
  name=${s%%:*}; files=${s#*:}
  echo "==== stage: $name"
  t0=$(date +%s)
  out=$($PY -m pytest -q -p no:cacheprovider $files 2>&1); r=$?
  t1=$(date +%s)
  echo "$out" | tail -n 40
  p=$(echo "$out" | grep -Eo '[0-9]+ passed' | tail -1 | grep -Eo '[0-9]+'); f=$(echo "$out" | grep -Eo '[0-9]+ (failed|errors?)' | awk '{s+=$1} END {print s+0}')
  total_p=$((total_p + ${p:-0})); total_f=$((total_f + ${f:-0}))
  [ $r -eq 0 ] || rc=1
  times+=("$(printf '%5d s  %s' $((t1 - t0)) "$name")")
done
echo "==== stage times"
printf '%s\n' "${times[@]}"
echo "${total_p} passed, ${total_f} failed"
exit $rc
