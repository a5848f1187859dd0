#!/bin/bash
# Trapezoidal frequency warping of an ideal 4.0 GHz LC tank at 50 and 200 steps a cycle,
# measured with aboc_meas freq and held to the analytic drop within 25%.
set -eu

root=$(cd "$(dirname "$0")/../.." && pwd)
meas=$(realpath "${1:-$root/build/bin/aboc_meas}")
deck_template=$root/tests/cases/meas/lc_tank.sp
resonance=4.0e9
stop=100n
window_from=5e-9  # after the start-up steps
window_to=99e-9   # before the shortened last step

passed=0
failed=0
fail() {
  echo "FAIL $*"
  failed=$((failed + 1))
}

if ! command -v ngspice > /dev/null; then
  echo "FAIL ngspice is not installed"
  echo "0 passed, 1 failed"
  exit 1
fi
if [ ! -x "$meas" ]; then
  echo "FAIL no measurement tool at $meas"
  echo "0 passed, 1 failed"
  exit 1
fi

# RUN FOLDER
run=$(mktemp -d /tmp/aboc_dr10.XXXXXX)
cd "$run"
cat > .spiceinit <<'INIT'
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
INIT

# SIMULATE AND MEASURE
for steps in 50 200; do
  step=$(awk -v f=$resonance -v n=$steps 'BEGIN { printf "%.10e", 1 / (f * n) }')
  sed "s/@STEP@/$step/g; s/@STOP@/$stop/; s/@OUTPUT@/tank_$steps.txt/" "$deck_template" > tank_$steps.sp

  if ! ngspice -b tank_$steps.sp > tank_$steps.log 2>&1 || grep -qi error tank_$steps.log; then
    fail "$steps steps: ngspice failed, see $run/tank_$steps.log"
    continue
  fi

  # The warping formula applies only if ngspice held the fixed step over the measured span
  uneven=$(awk -v h=$step -v from=$window_from -v to=$window_to '
           NR > 2 && previous >= from && $1 <= to {
             if ($1 - previous > h * (1 + 1e-6) || $1 - previous < h * (1 - 1e-6)) bad++ }
           NR > 1 { previous = $1 }
           END { print bad + 0 }' tank_$steps.txt)
  if [ "$uneven" -ne 0 ]; then
    fail "$steps steps: $uneven time steps differ from $step s"
  else
    passed=$((passed + 1))
  fi

  if ! measured=$("$meas" freq tank_$steps.txt --signal 'v(tank)' --from $window_from --to $window_to); then
    fail "$steps steps: aboc_meas freq failed"
    continue
  fi
  frequency=$(echo "$measured" | awk '$1 == "freq_hz" { print $3 }')

  # For trap, a resonance at w runs at (2/h)*atan(w*h/2)
  read -r drop expected < <(awk -v f=$resonance -v h=$step -v m=$frequency 'BEGIN {
    pi = atan2(0, -1)
    analytic = atan2(pi * f * h, 1) / (pi * h)
    printf "%.6e %.6e\n", 1 - m / f, 1 - analytic / f }')
  echo "$steps steps: drop $(awk -v d=$drop 'BEGIN { printf "%.1f", d * 1e6 }') ppm," \
       "analytic $(awk -v d=$expected 'BEGIN { printf "%.1f", d * 1e6 }') ppm"
  if awk -v d=$drop -v e=$expected 'BEGIN { exit !(d > 0.75 * e && d < 1.25 * e) }'; then
    passed=$((passed + 1))
  else
    fail "$steps steps: drop $drop is not within 25% of $expected"
  fi
done

# RESULT
echo "$passed passed, $failed failed"
if [ "$failed" -ne 0 ]; then
  echo "run kept in $run" >&2
  exit 1
fi
rm -rf "$run"
