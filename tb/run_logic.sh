#!/usr/bin/env bash
set -uo pipefail
cd "$(dirname "$0")/.."

out=${SIGNOFF_DIR:-build/logic_bench}
mkdir -p "$out"
status=0

# BUILD
if ! make -s logic-bench >&2; then
  echo "logic bench: the build failed" >&2
  exit 1
fi

# TABLES
# The corner tables come from the model bench. A missing one fails its cases in the bench.
corners=()
for corner in tt ss_hot ff_cold; do
  corners+=("$corner=tests/cases/model_$corner.table")
done
base=tests/cases/model_tt.table
if [ ! -f "$base" ]; then
  base=tests/cases/model_test_tt.table
  echo "logic bench: no tests/cases/model_tt.table, the derived cases use $base" >&2
fi

# RUN NAME KEY COMMAND...: runs one bench into $out/NAME.*, prints its CPU time and sets
# `result` to its one "KEY = N" line, or to nothing (and status to 1) when it did not get there.
TIMEFORMAT='%U %S'
run() {
  local name=$1 key=$2 label=${1//_/ }
  shift 2
  { time "$@" > "$out/$name.out" 2> "$out/$name.log"; } 2> "$out/$name.time"
  local run_status=$?
  cat "$out/$name.log" >&2
  result=$(grep -E "^$key = [0-9]+\$" "$out/$name.out" || true)
  if [ "$run_status" -ne 0 ] || [ "$(printf '%s\n' "$result" | grep -c .)" -ne 1 ]; then
    echo "$label: did not run to its result (exit $run_status)" >&2
    result=
    status=1
  fi
  awk -v label="$label" '{ printf "%s: cpu %.1f s\n", label, $1 + $2 }' "$out/$name.time" >&2
  stages="$stages${stages:+, }$label $(awk '{ printf "%.1f", $1 + $2 }' "$out/$name.time") s"
  cpu=$(awk -v c="$cpu" '{ printf "%.1f", c + $1 + $2 }' "$out/$name.time")
}
stages=""
cpu=0

# LOGIC BENCH
run logic_bench failures build/bin/logic_bench "${corners[@]}" --base "$base"
failures=$result

# RESET TEST
run reset_test reset_unknowns tb/reset_test.sh
unknowns=$result

# FIGURES
[ -n "$failures" ] && echo "$failures"
[ -n "$unknowns" ] && echo "$unknowns"
echo "logic at tt: cpu by stage: $stages" >&2
[ "$status" = 0 ] && echo "cpu_s = $cpu"
exit $status
