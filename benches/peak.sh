#!/bin/bash
. benches/common.sh
start=$(date +%s)
STDCELLS=$KIT_CELLS
RAMP_NS=400

# INPUT CAPACITANCE
stage cin
sed "s#@STDCELLS@#$STDCELLS#" "$ROOT/benches/peak_cin.sp" > peak_cin.sp
run_spice peak_cin.sp
cin=$(awk '$1 == "cin" && $2 == "=" {print $3}' peak_cin.txt)
if [ -z "$cin" ]; then
  echo "no cin in peak_cin.txt" >&2
  exit 1
fi

# AMPLITUDE RAMP
stage ramp
# The trip is taken as the mean of the rising and the falling crossing, which cancels the
# comparator delay, and their difference is reported as the hysteresis of the whole path.
# The run ends when the falling ramp reaches 0.66*VDD, below the falling crossing of the lowest
# trip the row allows (about 0.68*VDD). The rate and the turn at 0.9*VDD stay, because the
# detector remembers about 100 ns of the ramp: a ramp turned at 0.82*VDD read the falling
# crossing 0.9 mV lower.
top=$(awk -v r=$RAMP_NS 'BEGIN {printf "%gn", 20 + r}')
stop=$(awk -v r=$RAMP_NS 'BEGIN {printf "%gn", 20 + 2*r}')
end_ns=$(awk -v r=$RAMP_NS 'BEGIN {printf "%g", 20 + r + r * (0.9 - 0.66) / 0.3}')
sed -e "s#@STDCELLS@#$STDCELLS#" -e "s#@RAMP@#${RAMP_NS} ns#" -e "s#@TOP@#$top#" -e "s#@STOP@#$stop#g" \
  -e "s#@END@#${end_ns}n#" "$ROOT/benches/peak_run.sp" > peak_run.sp
run_spice peak_run.sp
stage readings
vdd=$(measure amp peak_tran.txt mean --signal 'v(vddpeak)' --from 1e-9 --to 10e-9)
half=$(awk -v v="$vdd" 'BEGIN {print v/2}')
mid=$(awk -v r=$RAMP_NS 'BEGIN {print (20 + r)*1e-9}')

# crossing DIRECTION FROM TO: first crossing of v(amp_hi) through half supply in the window
crossing() {
  t=$(awk -v d="$1" -v from="$2" -v to="$3" -v h="$half" '
    NR == 1 { for (k = 1; k <= NF; k++) if ($k == "v(amp_hi)") c = k; next }
    $1 < from || $1 > to { prev = ""; next }
    prev != "" && ((d == "rise" && prev < h && $c >= h) || (d == "fall" && prev >= h && $c < h)) {
      printf "%.6e", pt + (h - prev)*($1 - pt)/($c - prev); exit }
    { prev = $c; pt = $1 }' peak_tran.txt)
  if [ -z "$t" ]; then
    echo "amp_hi has no $1 crossing between $2 and $3 s" >&2
    exit 1
  fi
  echo "$t"
}
end=$(awk -v e=$end_ns 'BEGIN {print e*1e-9}')
rise=$(crossing rise 5e-9 "$mid")
fall=$(crossing fall "$mid" "$end")
win_rise=$(awk -v t="$rise" 'BEGIN {print t - 2e-9}')
win_fall=$(awk -v t="$fall" 'BEGIN {print t - 2e-9}')
amp_rise=$(measure amp peak_tran.txt amp_pk --signal 'v(p)' --minus 'v(n)' --from "$win_rise" --to "$rise")
amp_fall=$(measure amp peak_tran.txt amp_pk --signal 'v(p)' --minus 'v(n)' --from "$win_fall" --to "$fall")

# POWER BEFORE THE TRIP
power=$(measure power peak_tran.txt power_w --voltage 'v(vddpeak)' --current 'i(vspeak)' --from 10e-9 --to 20e-9)

figure trip_vpk "$(awk -v a="$amp_rise" -v b="$amp_fall" 'BEGIN {printf "%.4f", (a + b)/2}')"
figure trip_ratio "$(awk -v a="$amp_rise" -v b="$amp_fall" -v v="$vdd" 'BEGIN {printf "%.4f", (a + b)/2/v}')"
figure trip_hyst_mv "$(awk -v a="$amp_rise" -v b="$amp_fall" 'BEGIN {printf "%.2f", (a - b)*1e3}')"
figure cin_ff "$(awk -v c="$cin" 'BEGIN {if (c < 0) c = -c; printf "%.3f", c*1e15}')"
figure peak_mw "$(awk -v p="$power" 'BEGIN {printf "%.4f", p*1e3}')"

echo "peak bench wall time $(( $(date +%s) - start )) s" >&2
