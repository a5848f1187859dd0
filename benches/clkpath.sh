#!/bin/bash
. benches/common.sh

started=$(date +%s)
KIT_CELLS="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
TOP="$ROOT/top/clkpath.spice"
RANGE_GHZ="3.3 3.5 4.0 4.6 5.0"
STEP_PUSH=0.03

# SUPPLY AND BIAS SOURCES
# bias_beta and reg_clk are used when the netlist holds them. Until then the ib pins take 20 uA
# bench sources and vddclk comes from a 0.85*VDD bench source through a kit resistor bank
# (about 33 ohm) with 9 pF of kit MIM decoupling.
has_cell() { grep -qiE "^\.subckt +$1( |$)" cells_and_corner.spice; }
real_bias=0
real_rail=0
if has_cell bias_beta; then real_bias=1; fi
if [ $real_bias = 1 ] && has_cell reg_clk; then real_rail=1; fi
echo "clkpath: bias_beta used: $real_bias, reg_clk used: $real_rail" >&2

# bench_rail NODE VALUE: the bench stand-in for reg_clk
bench_rail() {
  echo "vclksrc clksrc 0 $2"
  for k in $(seq 1 12); do
    echo "xrclk$k clksrc $1 0 sky130_fd_pr__res_high_po_1p41 l=0.5"
  done
  for k in $(seq 1 5); do
    echo "xcdec$k $1 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30"
  done
}

# supplies RAIL_MODE VDD_VALUE VDDCLK_VALUE: vdd, vddclk and the two ib pins
supplies() {
  echo "vdd vdd 0 $2"
  if [ $real_bias = 1 ]; then
    cat <<EOF
ven en_in 0 $2
xbufen en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xbias vdd 0 en ib_cp ib_vco ib_cml ib_c2c ib_pd ib_reg bias_beta
xlcp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=2 ad=0.29 as=0.29 pd=2.29 ps=2.29
xlvco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=2 ad=0.29 as=0.29 pd=2.29 ps=2.29
xlpd ib_pd ib_pd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=2 ad=0.29 as=0.29 pd=2.29 ps=2.29
EOF
  else
    echo "iibcml vdd ib_cml 20u"
    echo "iibc2c vdd ib_c2c 20u"
  fi
  if [ "$1" = real ] && [ $real_rail = 1 ]; then
    # settle is held high through the operating point and released at 1 ns. Without it the
    # reference filter (corner under 10 kHz) is still charging at the end of the 10 us
    # pseudo-transient that finds the operating point, and vddclk starts near 1.0 V.
    cat <<EOF
vset settle_in 0 pwl(0 $vdd_nom 1n $vdd_nom 1.1n 0)
xbufset settle_in 0 0 vdd vdd settle sky130_fd_sc_hd__buf_2
xreg vdd 0 ib_reg en settle vddclk reg_clk
EOF
  else
    if [ $real_bias = 1 ]; then
      echo "xlreg ib_reg ib_reg 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=2 ad=0.29 as=0.29 pd=2.29 ps=2.29"
    fi
    bench_rail vddclk "$3"
  fi
}

# tank_drive FIN: 0.65 V per side at 0.75 V common mode, about 200 ohm per side
tank_drive() {
  cat <<EOF
vsp sp 0 sin(0.75 0.65 $1 0 0 0)
vsn sn 0 sin(0.75 0.65 $1 0 0 180)
xrp1 sp ckp 0 sky130_fd_pr__res_high_po_1p41 l=0.5
xrp2 sp ckp 0 sky130_fd_pr__res_high_po_1p41 l=0.5
xrn1 sn ckn 0 sky130_fd_pr__res_high_po_1p41 l=0.5
xrn2 sn ckn 0 sky130_fd_pr__res_high_po_1p41 l=0.5
EOF
}

# pin_loads: 300 fF converter load and 20 fF of pad wire on clk1g, a kit flip-flop on fb and tap
pin_loads() {
  cat <<EOF
xcload clk1g 0 sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
cwpin clk1g 0 20f $ wire load, about 200 um of met3 to the converter
xfffb fb 0 vdd 0 0 vdd vdd qfb sky130_fd_sc_hd__dfrtp_1
xfftap tap 0 vdd 0 0 vdd vdd qtap sky130_fd_sc_hd__dfrtp_1
EOF
}

# deck_head TITLE
deck_head() {
  cat <<EOF
* clkpath $1
.include cells_and_corner.spice
.include $TOP
.include $KIT_CELLS
EOF
}

# deck_tail FIN TSTOP FILE VECTORS: trap at 50 steps a cycle of the tank clock
deck_tail() {
  cat <<EOF
.ic v(x1.qp)=1.6 v(x1.qn)=1.2
.options method=trap
.tran {1/($1)/50} $2
.control
set wr_singlescale
set wr_vecnames
run
$5
wrdata $3 $4
.endc
.end
EOF
}

# meas_value KEY ARGS...: one value from aboc_meas, or the bench stops
meas_value() {
  key=$1
  shift
  out=$("$MEAS" "$@") || { echo "aboc_meas failed: $*" >&2; exit 1; }
  value=$(printf '%s\n' "$out" | awk -v k="$key" '$1 == k && $2 == "=" {print $3}')
  [ -n "$value" ] || { echo "aboc_meas gave no $key: $*" >&2; exit 1; }
  printf '%s\n' "$value"
}

calc() { awk "BEGIN { printf \"%.6g\", $1 }"; }

vdd_nom=$(awk '/^\.param +vdd *=/ { sub(/.*= */, ""); print $1 }' "$SIGNOFF_HEADER")
[ -n "$vdd_nom" ] || { echo "no vdd in the corner header" >&2; exit 1; }
vclk_nom=$(calc "0.85 * $vdd_nom")

# MAIN RUN AT 4 GHZ
# The blocks are wired here as in top/clkpath.spice, with a zero-volt source in every supply
# branch so that power can be split by block.
{
  deck_head "main run, 4 GHz"
  supplies real "$vdd_nom" "$vclk_nom"
  tank_drive 4e9
  cat <<EOF
vamclk vddclk_bus vddclk 0
vamdiv vdd_div vdd 0
vamlsd vdd_ls vdd 0
vamobd vdd_ob vdd 0
vamc2c vclk_c2c vddclk_bus 0
vamtspc vclk_tspc vddclk_bus 0
vamlsc vclk_ls vddclk_bus 0
vamobc vclk_ob vddclk_bus 0
xdiv vdd_div 0 ckp ckn ib_cml qp qn div_cml2
xc2c vclk_c2c 0 ib_c2c qp qn clk2g cml2cmos
xtspc1 vclk_tspc 0 clk2g clk1g_core tspc_div2
xtspc2 vclk_tspc 0 clk1g_core clk500m tspc_div2
xtspc3 vclk_tspc 0 clk500m clk250m tspc_div2
xtspc4 vclk_tspc 0 clk250m clk125m tspc_div2
xtspc5 vclk_tspc 0 clk125m clk62m5 tspc_div2
xtspc_dummy vclk_tspc 0 clk62m5 dummy_q tspc_div2
xout vdd_ob vclk_ob 0 clk1g_core clk1g outbuf
xlsfb vdd_ls vclk_ls 0 clk125m fb level_up
xlstap vdd_ls vclk_ls 0 clk62m5 tap level_up
EOF
  pin_loads
  deck_tail 4e9 50n main.txt \
    "v(vdd) v(vddclk) v(clk2g) v(clk1g_core) v(clk125m) v(clk62m5) v(clk1g) clk1g_fall out_top out_bottom v(fb) v(tap) i(vamdiv) i(vamlsd) i(vamobd) i(vamc2c) i(vamtspc) i(vamlsc) i(vamobc) i(vamclk)" \
    "let clk1g_fall = $vdd_nom - v(clk1g)
let out_top = (v(clk1g) + $vdd_nom/2 + abs(v(clk1g) - $vdd_nom/2))/2
let out_bottom = (v(clk1g) + $vdd_nom/2 - abs(v(clk1g) - $vdd_nom/2))/2" | sed 's/^\.ic .*/.ic v(qp)=1.6 v(qn)=1.2/'
} > clkpath_main.sp
run_spice clkpath_main.sp

# Measure from 18 ns, after the AC coupling of cml2cmos and the chain have settled
from=18e-9
vclk_run=$(meas_value mean amp main.txt --signal 'v(vddclk)' --from $from)
half_clk=$(calc "$vclk_run / 2")
half_vdd=$(calc "$vdd_nom / 2")

c2c_duty=$(meas_value duty edges main.txt --signal 'v(clk2g)' --level "$half_clk" --from $from)
figure c2c_duty_pct "$(calc "100 * $c2c_duty")"

rise=$(meas_value delay_s delay main.txt --from-signal 'v(clk1g)' --to-signal 'v(clk1g)' \
  --level "$(calc "0.1 * $vdd_nom")" --level-to "$(calc "0.9 * $vdd_nom")" --from $from)
fall=$(meas_value delay_s delay main.txt --from-signal clk1g_fall --to-signal clk1g_fall \
  --level "$(calc "0.1 * $vdd_nom")" --level-to "$(calc "0.9 * $vdd_nom")" --from $from)
out_duty=$(meas_value duty edges main.txt --signal 'v(clk1g)' --level "$half_vdd" --from $from)
top_pk=$(meas_value amp_pk amp main.txt --signal out_top --from $from)
bottom_pk=$(meas_value amp_pk amp main.txt --signal out_bottom --from $from)
figure out_rise_ps "$(calc "1e12 * $rise")"
figure out_fall_ps "$(calc "1e12 * $fall")"
figure out_duty_pct "$(calc "100 * $out_duty")"
figure out_voh_v "$(calc "$half_vdd + 2 * $top_pk")"
figure out_vol_v "$(calc "$half_vdd - 2 * $bottom_pk")"
figure out_swing_pct "$(calc "100 * 2 * ($top_pk + $bottom_pk) / $vdd_nom")"

delay_fb=$(meas_value delay_s delay main.txt --from-signal 'v(clk125m)' --to-signal 'v(fb)' \
  --level "$half_clk" --level-to "$half_vdd" --from $from)
delay_tap=$(meas_value delay_s delay main.txt --from-signal 'v(clk62m5)' --to-signal 'v(tap)' \
  --level "$half_clk" --level-to "$half_vdd" --from $from)
figure fb_tap_skew_ps "$(calc "1e12 * (($delay_fb > $delay_tap) ? $delay_fb - $delay_tap : $delay_tap - $delay_fb)")"

# Power by block, from the supply branches
power() { meas_value power_w power main.txt --voltage "$1" --current "$2" --from $from; }
p_div=$(power 'v(vdd)' 'i(vamdiv)')
p_c2c=$(power 'v(vddclk)' 'i(vamc2c)')
p_tspc=$(power 'v(vddclk)' 'i(vamtspc)')
p_lsd=$(power 'v(vdd)' 'i(vamlsd)')
p_lsc=$(power 'v(vddclk)' 'i(vamlsc)')
p_obd=$(power 'v(vdd)' 'i(vamobd)')
p_obc=$(power 'v(vddclk)' 'i(vamobc)')
iclk=$(meas_value mean amp main.txt --signal 'i(vamclk)' --from $from)
cml_mw=$(calc "1e3 * ($p_div + $p_c2c)")
tspc_mw=$(calc "1e3 * ($p_tspc + $p_lsd + $p_lsc)")
outbuf_mw=$(calc "1e3 * ($p_obd + $p_obc)")
figure power_clkpath_mw "$(calc "$cml_mw + $tspc_mw + $outbuf_mw")"
figure cml_mw "$cml_mw"
figure tspc_mw "$tspc_mw"
figure outbuf_mw "$outbuf_mw"
figure iclk_ma "$(calc "-1e3 * $iclk")"

# DIVISION RANGE
# Every frequency runs the whole top level, long enough for two tap periods after settling.
# The range is the contiguous run of passing frequencies around 4 GHz. These runs take vddclk
# from the bench source, because reg_clk makes each run about 1.7 times slower and the rail
# value is what matters here.
top_deck() {
  # top_deck NAME FIN TSTOP VDD VDDCLK RAIL_MODE
  {
    deck_head "$1"
    supplies "$6" "$4" "$5"
    tank_drive "$2"
    echo "vref ref 0 sin(0 1 1e9)"
    echo "x1 vdd vddclk 0 ckp ckn ib_cml ib_c2c clk1g fb tap clkpath"
    pin_loads
    deck_tail "$2" "$3" "$1.txt" "v(ckp) v(ref) v(vddclk) v(x1.clk1g_core) v(clk1g) v(fb) v(tap)" ""
  } > "$1.sp"
  run_spice "$1.sp"
}

settle=10e-9
passes=""
for ghz in $RANGE_GHZ; do
  fin=$(calc "$ghz * 1e9")
  tstop=$(calc "$settle + 2.2 * 64 / $fin")
  top_deck "range_$ghz" "$fin" "$tstop" "$vdd_nom" "$vclk_nom" bench
  ok=1
  for pair in "v(fb) 32" "v(tap) 64"; do
    set -- $pair
    # A stage that stops leaves too few edges, which counts as a miss at this frequency
    period=$("$MEAS" edges "range_$ghz.txt" --signal "$1" --level "$half_vdd" --from $settle 2>/dev/null |
        awk '$1 == "period_s" {print $3}') || period=""
    if [ -z "$period" ]; then ok=0; continue; fi
    awk -v p="$period" -v fin="$fin" -v n="$2" 'BEGIN { r = p * fin; exit !(r > n - 0.5 && r < n + 0.5) }' || ok=0
  done
  echo "clkpath: $ghz GHz divides correctly: $ok" >&2
  passes="$passes $ghz:$ok"
done
range=$(printf '%s\n' $passes | awk -F: '
  { g[NR] = $1; ok[NR] = $2; if ($1 + 0 <= 4.0) c = NR }
  END {
    if (!ok[c]) exit 1
    lo = c; while (lo > 1 && ok[lo - 1]) lo--
    hi = c; while (hi < NR && ok[hi + 1]) hi++
    print g[lo], g[hi]
  }') || { echo "clkpath: the chain does not divide at 4 GHz" >&2; exit 1; }
figure div_min_ghz "${range% *}"
figure div_max_ghz "${range#* }"

# DELAY PUSHING
# The path is measured against its own rail, so vddclk comes from the bench source here
# whatever the rail block. One run steps vddclk down and up, then vdd down and up, 10 ns a
# step, and each delay is averaged over the last 7 ns of its step. Delays are taken from a
# 1 GHz bench sine, and a change of a whole reference period is unwrapped. A pulse reference
# put breakpoints on the time grid that stopped the 5 GHz runs with a time step too small.
vclk_lo=$(calc "$vclk_nom - $STEP_PUSH")
vclk_hi=$(calc "$vclk_nom + $STEP_PUSH")
vdd_lo=$(calc "$vdd_nom - $STEP_PUSH")
vdd_hi=$(calc "$vdd_nom + $STEP_PUSH")
top_deck push 4e9 48e-9 "pwl(0 $vdd_nom 28n $vdd_nom 28.5n $vdd_lo 38n $vdd_lo 38.5n $vdd_hi)" \
  "pwl(0 $vclk_lo 18n $vclk_lo 18.5n $vclk_hi 28n $vclk_hi 28.5n $vclk_nom)" bench

# step_delay FROM TO VDD: mean delays over one step, into d_path (ref to clk1g) and d_out
# (clk1g_core to clk1g)
step_delay() {
  d_path=$(meas_value delay_s delay push.txt --from-signal 'v(ref)' --to-signal 'v(clk1g)' \
    --level 0 --level-to "$(calc "$3 / 2")" --from "$1" --to "$2")
  d_out=$(meas_value delay_s delay push.txt --from-signal 'v(x1.clk1g_core)' --to-signal 'v(clk1g)' \
    --level "$(calc "$vclk_nom / 2")" --level-to "$(calc "$3 / 2")" --from "$1" --to "$2")
}
slope() { awk -v a="$1" -v b="$2" -v dv="$3" 'BEGIN {
  d = b - a; if (d > 0.5e-9) d -= 1e-9; if (d < -0.5e-9) d += 1e-9; printf "%.6g", 1e12 * d / dv }'; }

step_delay 11e-9 18e-9 "$vdd_nom"
path_clk_lo=$d_path
step_delay 21e-9 28e-9 "$vdd_nom"
path_clk_hi=$d_path
step_delay 31e-9 38e-9 "$vdd_lo"
path_vdd_lo=$d_path
out_vdd_lo=$d_out
step_delay 41e-9 48e-9 "$vdd_hi"
path_vdd_hi=$d_path
out_vdd_hi=$d_out
figure push_vddclk_ps_per_v "$(slope "$path_clk_lo" "$path_clk_hi" "$(calc "2 * $STEP_PUSH")")"
figure push_vdd_out_ps_per_v "$(slope "$out_vdd_lo" "$out_vdd_hi" "$(calc "2 * $STEP_PUSH")")"
figure push_vdd_path_ps_per_v "$(slope "$path_vdd_lo" "$path_vdd_hi" "$(calc "2 * $STEP_PUSH")")"

echo "clkpath: wall time $(( $(date +%s) - started )) s" >&2
