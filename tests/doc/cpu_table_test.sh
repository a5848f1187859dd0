#!/bin/bash
# Known answers for doc/cpu_table.sh on bench logs written here
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
work=$(mktemp -d /tmp/aboc_cpu_table.XXXXXX)
trap 'rm -rf "$work"' EXIT
passed=0
failed=0
check() {
  if [ "$2" = "$3" ]; then passed=$((passed + 1)); else echo "FAIL $1: got '$2', want '$3'"; failed=$((failed + 1)); fi
}

# log BENCH FOLDER CPU STAGES
log() {
  mkdir -p "$work/spec/$1/$2"
  printf '%s at tt: cpu by stage: %s\ncpu_s = %s\n' "$1" "$4" "$3" > "$work/spec/$1/$2/command.log"
}

# BENCHES
# The larger stage comes first in one bench and last in the other, so the order is the table's own
log alpha tt 100 "set-up 0.0 s, range 70.0 s, tone 30.0 s"
log alpha ss_hot 200 "set-up 0.0 s, range 150.0 s, tone 50.0 s"
log alpha ff_cold 300 "set-up 0.0 s, range 100.0 s, tone 200.0 s"
log beta tt 10 "phase 4.0 s, start 6.0 s"
log beta tt_sample_1 5 "phase 5.0 s"
log beta tt_sample_2 7 "phase 7.0 s"
out=$("$root/doc/cpu_table.sh" "$work/spec") || { echo "FAIL the table stopped on good logs"; exit 1; }
check "alpha row" "$(echo "$out" | grep '^| `alpha` |')" '| `alpha` | 100 | 200 | 300 | |'
check "beta row" "$(echo "$out" | grep '^| `beta` |')" '| `beta` | 10 | | | 2 samples, 5 to 7 each, 12 in all |'
check "total" "$(echo "$out" | grep '^All benches')" 'All benches: 622 s (10.4 core-minutes).'
check "largest stage" "$(echo "$out" | grep -A1 '^|---|---|$' | tail -1)" '| `alpha`, range | 320 |'
check "second stage" "$(echo "$out" | grep -A2 '^|---|---|$' | tail -1)" '| `alpha`, tone | 280 |'
check "third stage" "$(echo "$out" | grep -A3 '^|---|---|$' | tail -1)" '| `beta`, phase | 16 |'

# A BENCH WITHOUT ITS FIGURE
printf 'alpha at tt: cpu by stage: range 1.0 s\n' > "$work/spec/alpha/tt/command.log"
if "$root/doc/cpu_table.sh" "$work/spec" > /dev/null 2>&1; then
  echo "FAIL a log without cpu_s gave a table"; failed=$((failed + 1))
else
  passed=$((passed + 1))
fi
if "$root/doc/cpu_table.sh" "$work/none" > /dev/null 2>&1; then
  echo "FAIL a missing run folder gave a table"; failed=$((failed + 1))
else
  passed=$((passed + 1))
fi

echo "$passed passed, $failed failed"
[ "$failed" = 0 ]
