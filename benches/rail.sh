#!/bin/bash
. benches/common.sh
start=$(date +%s)
HEAVY_HZ=4.6e9                     # top of the tuning range, the clock path's heaviest load

# value FILE NAME: a line NAME = VALUE printed by ngspice
value() {
  v=$(awk -v n="$2" '$1 == n && $2 == "=" {print $3}' "$1")
  if [ -z "$v" ]; then
    echo "no $2 in $1" >&2
    exit 1
  fi
  echo "$v"
}

# agree A B TOLERANCE WHAT: stops the bench when two successive windows differ
agree() {
  awk -v a="$1" -v b="$2" -v t="$3" 'BEGIN { d = a - b; if (d < 0) d = -d; exit !(d <= t) }' || {
    echo "rail: $4 has not settled: $1 against $2 in successive windows" >&2
    exit 1
  }
}

# HEAVIEST LOAD
stage heavy
# The clock path at the top of the tuning range on a bench rail, its mean current over each of
# the last two tap periods
tap=$(calc "64 / $HEAVY_HZ")
stop=$(calc "10e-9 + 2.2 * $tap")
fill rail_steady.sp rail_steady_run.sp FIN=$HEAVY_HZ STOP="$stop"
run_spice rail_steady_run.sp
i_first=$(measure amp rail_steady.txt mean --signal iclk --from "$(calc "$stop - 2 * $tap")" --to "$(calc "$stop - $tap")")
i_heavy=$(measure amp rail_steady.txt mean --signal iclk --from "$(calc "$stop - $tap")" --to "$stop")
agree "$i_first" "$i_heavy" "$(calc "0.01 * $i_heavy")" "the clock path current at 4.6 GHz"

# LIGHTEST LOAD
stage idle
# The idle clock path's operating point, oscillator stopped. The bias must be up, because a
# dead bias would read as a light load.
fill rail_idle.sp rail_idle_run.sp
run_spice rail_idle_run.sp
i_light=$(value rail_idle.txt iclk)
awk -v v="$(value rail_idle.txt vib_cml)" 'BEGIN { exit !(v > 0.3) }' || { echo "rail: bias is off in the idle run" >&2; exit 1; }

# POWER-UP AT BOTH LOADS
stage power-up
# Supply ramp from 0 to VDD in 1 us, settle high until 2 us, the idle clock path on the rail.
# The light load is that path alone, and the heavy load adds the current above less the idle
# path's own. The run first ends at 4 us; vddclk's mean over its last eighth must agree with its
# mean over the eighth before within 0.2%, or the run is made twice as long, at most
# RAIL_LONGER times (to 128 us), and the bench fails if it still has not settled. The settling
# time is the last time, from the start of the ramp, at which vddclk lies outside 1% of its
# mean over the last eighth.
RAIL_LONGER=5
for load in light heavy; do
  if [ $load = light ]; then
    extra=0
    vsteady=$(calc "0.85 * $(awk '/^\.param +vdd *=/ { sub(/.*= */, ""); print $1 }' cells_and_corner.spice)")
  else
    extra=$(calc "$i_heavy - $i_light")
    vsteady=$vclk_light
  fi
  stop=4e-6
  longer=0
  while :; do
    fill rail_run.sp rail_run_$load.sp IEXTRA="$extra" VSTEADY="$vsteady" OUT=rail_tran_$load.txt \
      STOP="$stop" STEP="$(calc "$stop / 4000")" TMAX="$(calc "$stop / 2000")"
    run_spice rail_run_$load.sp
    before=$(measure amp rail_tran_$load.txt mean --signal 'v(vddclk)' --from "$(calc "0.75 * $stop")" --to "$(calc "0.875 * $stop")")
    final=$(measure amp rail_tran_$load.txt mean --signal 'v(vddclk)' --from "$(calc "0.875 * $stop")" --to "$stop")
    if awk -v a="$before" -v b="$final" 'BEGIN { d = a - b; if (d < 0) d = -d; exit !(d <= 0.002 * b) }'; then
      break
    fi
    [ "$longer" -lt "$RAIL_LONGER" ] || agree "$before" "$final" "$(calc "0.002 * $final")" "vddclk after power-up with the $load load"
    echo "rail: vddclk with the $load load has not settled by $stop s ($before against $final V), run twice as long" >&2
    longer=$((longer + 1))
    stop=$(calc "2 * $stop")
  done
  settled=$(awk -v f="$final" '
    NR == 1 { for (k = 1; k <= NF; k++) if ($k == "v(vddclk)") c = k; next }
    { e = $c - f; if (e < 0) e = -e; if (e > 0.01 * f) last = $1 }
    END { if (!c) exit 1; printf "%.4f", last * 1e6 }' rail_tran_$load.txt) || {
    echo "no v(vddclk) column in rail_tran_$load.txt" >&2
    exit 1
  }
  eval "settle_$load=$settled"
  [ $load = heavy ] || vclk_light=$final
done

# REJECTION AND DROPOUT AT BOTH LOADS
stage rejection
for load in light heavy; do
  eval "iload=\$i_$load"
  fill rail_ac.sp rail_ac_$load.sp ILOAD="$iload" TAG=$load
  run_spice rail_ac_$load.sp
  vclk=$(value ${load}_op.txt vddclk_dc)
  eval "psrr_$load=$(calc "-1 * $(value ${load}_psrr.txt worst_gain_db)")"
  eval "dropout_$load=$(calc "$(value ${load}_op.txt vds) - $(value ${load}_op.txt vdsat)")"
  loss=$(calc "$(value ${load}_op.txt pin) - $vclk * $iload")
done

# The row figures are the worse of the two loads
worse() { awk -v a="$1" -v b="$2" -v w="$3" 'BEGIN { print (w == "max" ? (a > b ? a : b) : (a < b ? a : b)) }'; }
figure vddclk_v "$(calc "$vclk")"
figure iload_light_ma "$(calc "1e3 * $i_light")"
figure iload_heavy_ma "$(calc "1e3 * $i_heavy")"
figure psrr_light_db "$psrr_light"
figure psrr_heavy_db "$psrr_heavy"
figure psrr_min_db "$(worse "$psrr_light" "$psrr_heavy" min)"
figure dropout_light_v "$dropout_light"
figure dropout_heavy_v "$dropout_heavy"
figure dropout_margin_v "$(worse "$dropout_light" "$dropout_heavy" min)"
figure settle_light_us "$settle_light"
figure settle_heavy_us "$settle_heavy"
figure settle_us "$(worse "$settle_light" "$settle_heavy" max)"
figure rail_loss_mw "$(calc "1e3 * $loss")"

echo "rail bench wall time $(( $(date +%s) - start )) s" >&2
