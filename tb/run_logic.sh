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

# LOGIC BENCH
TIMEFORMAT='%U %S'
{ time build/bin/logic_bench "${corners[@]}" --base "$base" \
    > "$out/logic_bench.out" 2> "$out/logic_bench.log"; } 2> "$out/logic_bench.time"
bench_status=$?
cat "$out/logic_bench.log" >&2
failures=$(grep -E '^failures = [0-9]+$' "$out/logic_bench.out" || true)
if [ "$bench_status" -ne 0 ] || [ "$(printf '%s\n' "$failures" | grep -c .)" -ne 1 ]; then
  echo "logic bench: did not run to its result (exit $bench_status)" >&2
  failures=
  status=1
fi
awk '{ printf "logic bench: cpu %.1f s\n", $1 + $2 }' "$out/logic_bench.time" >&2

# RESET TEST
{ time tb/reset_test.sh > "$out/reset_test.out" 2> "$out/reset_test.log"; } \
  2> "$out/reset_test.time"
reset_status=$?
cat "$out/reset_test.log" >&2
unknowns=$(grep -E '^reset_unknowns = [0-9]+$' "$out/reset_test.out" || true)
if [ "$reset_status" -ne 0 ] || [ "$(printf '%s\n' "$unknowns" | grep -c .)" -ne 1 ]; then
  echo "reset test: did not run to its result (exit $reset_status)" >&2
  unknowns=
  status=1
fi
awk '{ printf "reset test: cpu %.1f s\n", $1 + $2 }' "$out/reset_test.time" >&2

# FIGURES
[ -n "$failures" ] && echo "$failures"
[ -n "$unknowns" ] && echo "$unknowns"
exit $status
