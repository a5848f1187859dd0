#!/bin/bash
. benches/common.sh
start=$(date +%s)
STDCELLS=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

# fill TEMPLATE PRELOAD STOP ISWITCH VSTEADY > DECK
fill() {
  sed -e "s#@STDCELLS@#$STDCELLS#" -e "s#@PRELOAD@#$2#" -e "s#@STOP@#$3#" \
      -e "s#@ISWITCH@#$4#" -e "s#@VSTEADY@#$5#" "$ROOT/benches/$1"
}

# value FILE NAME: a line NAME = VALUE printed by ngspice
value() {
  v=$(awk -v n="$2" '$1 == n && $2 == "=" {print $3}' "$1")
  if [ -z "$v" ]; then
    echo "no $2 in $1" >&2
    exit 1
  fi
  echo "$v"
}

# SWITCHING CURRENT, SHORT RUN
fill rail_steady.sp 0 6n 0 0 > rail_probe.sp
run_spice rail_probe.sp
isw=$(measure amp rail_steady.txt mean --signal 'i(vmswitch)' --from 2e-9 --to 6e-9)
isw=$(awk -v x="$isw" 'BEGIN {printf "%.6e", -x}')

# STEADY RUN
fill rail_steady.sp "$isw" 60n 0 0 > rail_steady_run.sp
run_spice rail_steady_run.sp
vclk=$(measure amp rail_steady.txt mean --signal 'v(vddclk)' --from 20e-9 --to 60e-9)
ripple=$(measure amp rail_steady.txt amp_pk --signal 'v(vddclk)' --from 20e-9 --to 60e-9)
istatic=$(measure amp rail_steady.txt mean --signal 'i(vmload)' --from 20e-9 --to 60e-9)
isw=$(measure amp rail_steady.txt mean --signal 'i(vmswitch)' --from 20e-9 --to 60e-9)
isw=$(awk -v x="$isw" 'BEGIN {printf "%.6e", -x}')
pin=$(measure power rail_steady.txt power_w --voltage 'v(vddreg)' --current 'i(vsreg)' --from 20e-9 --to 60e-9)
pstatic=$(measure power rail_steady.txt power_w --voltage 'v(vddclk)' --current 'i(vmload)' --from 20e-9 --to 60e-9)
pswitch=$(measure power rail_steady.txt power_w --voltage 'v(vddclk)' --current 'i(vmswitch)' --from 20e-9 --to 60e-9)

# POWER-UP RUN
fill rail_run.sp 0 0 "$isw" "$vclk" > rail_run_filled.sp
run_spice rail_run_filled.sp
final=$(measure amp rail_tran.txt mean --signal 'v(vddclk)' --from 3.5e-6 --to 4e-6)
settle=$(awk -v f="$final" '
  NR == 1 { for (k = 1; k <= NF; k++) if ($k == "v(vddclk)") c = k; next }
  { e = $c - f; if (e < 0) e = -e; if (e > 0.01*f) last = $1 }
  END { if (!c) exit 1; printf "%.4f", last*1e6 }' rail_tran.txt) || {
  echo "no v(vddclk) column in rail_tran.txt" >&2
  exit 1
}

# REJECTION AND DROPOUT
fill rail_ac.sp 0 0 "$isw" "$vclk" > rail_ac_filled.sp
run_spice rail_ac_filled.sp
vds=$(value rail_op.txt vds)
vdsat=$(value rail_op.txt vdsat)
worst=$(value rail_psrr.txt worst_gain_db)

figure vddclk_v "$(awk -v x="$vclk" 'BEGIN {printf "%.4f", x}')"
figure vddclk_ripple_mv "$(awk -v x="$ripple" 'BEGIN {printf "%.3f", 2*x*1e3}')"
figure iload_ma "$(awk -v a="$istatic" -v b="$isw" 'BEGIN {printf "%.4f", (-a + b)*1e3}')"
figure psrr_min_db "$(awk -v x="$worst" 'BEGIN {printf "%.3f", -x}')"
figure dropout_margin_v "$(awk -v a="$vds" -v b="$vdsat" 'BEGIN {printf "%.4f", a - b}')"
figure settle_us "$settle"
figure rail_loss_mw "$(awk -v p="$pin" -v a="$pstatic" -v b="$pswitch" 'BEGIN {printf "%.4f", (p - a - b)*1e3}')"

echo "rail bench wall time $(( $(date +%s) - start )) s" >&2
