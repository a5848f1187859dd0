#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

for tool in iverilog vvp; do
  command -v "$tool" > /dev/null || { echo "reset test: $tool not found" >&2; exit 1; }
done

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# BUILD
if ! iverilog -g2012 -s reset_test -o "$work/reset_test.vvp" tb/reset_test.sv rtl/*.sv >&2; then
  echo "reset test: the build failed" >&2
  exit 1
fi

# RUN
if ! vvp -n "$work/reset_test.vvp" > "$work/stdout" 2> "$work/stderr"; then
  cat "$work/stdout" "$work/stderr" >&2
  echo "reset test: the simulation failed" >&2
  exit 1
fi
cat "$work/stderr" >&2
grep -v '^reset_test ' "$work/stdout" >&2 || true

# RESULT
# A run that ends before the bench's last check leaves no result line.
result=$(grep -E '^reset_test [0-9]+ [0-9]+ [0-9]+$' "$work/stdout" || true)
if [ "$(printf '%s\n' "$result" | grep -c .)" -ne 1 ]; then
  echo "reset test: no result line from the simulation" >&2
  exit 1
fi
read -r _ during after any <<< "$result"
echo "reset test: $during unknown in reset, $after after release" >&2
echo "reset_unknowns = $any"
