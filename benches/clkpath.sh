#!/bin/bash
. benches/common.sh

started=$(date +%s)
TOP="$ROOT/top/clkpath.spice"
RANGE_GHZ="3.3 3.5 4.0 4.6 5.0"    # 4.0 is the main run
HEAVY_GHZ=4.6                      # top of the tuning range, the heaviest load
STEP_VDDCLK=0.015                  # fb moves up to 2 ns/V, so +-15 mV stays well inside half a tank period
STEP_VDD=0.03
PUSH_TOL=0.2                       # ps, two windows of one pushing step agree within this
ALT_TOL=0.1                        # ps, the pin's edge alternation in two windows
STRESS_TOL=0.005                   # V, the largest outbuf device voltage in two windows

has_cell() { grep -qiE "^\.subckt +$1( |$)" cells_and_corner.spice; }
for cell in bias_beta div_cml2 cml2cmos tspc_div2 level_up outbuf; do
  has_cell $cell || { echo "clkpath: the netlist has no $cell" >&2; exit 1; }
done

# DECK PARTS
# supplies VDD VDDCLK: vdd, bias_beta with its other receivers, and vddclk from a bench source
# through a kit resistor bank (about 4 ohm) with 9 pF of kit MIM. reg_clk stays out: it makes
# each run about 1.7 times slower and settles over microseconds once the chain starts, and the
# rail bench loads it with this clock path.
supplies() {
  echo "vdd vdd 0 $1"
  echo "ven en_in 0 $1"
  echo "xbufen en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_2"
  echo "xbias vdd 0 en ib_cp ib_vco ib_cml ib_c2c ib_pd ib_reg bias_beta"
  for pin in ib_cp ib_vco ib_pd ib_reg; do
    echo "xl$pin $pin $pin 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=2 ad=0.29 as=0.29 pd=2.29 ps=2.29"
  done
  echo "vclksrc clksrc 0 $2"
  for k in $(seq 1 24); do
    echo "xrclk$k clksrc vddclk 0 sky130_fd_pr__res_high_po_5p73 l=0.5"
  done
  for k in $(seq 1 5); do
    echo "xcdec$k vddclk 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30"
  done
}

# tank_drive FIN AMPLITUDE COMMON: two sines through about 200 ohm a side
tank_drive() {
  cat <<EOF
vsp sp 0 sin($3 $2 $1 0 0 0)
vsn sn 0 sin($3 $2 $1 0 0 180)
xrp1 sp ckp 0 sky130_fd_pr__res_high_po_1p41 l=0.5
xrp2 sp ckp 0 sky130_fd_pr__res_high_po_1p41 l=0.5
xrn1 sn ckn 0 sky130_fd_pr__res_high_po_1p41 l=0.5
xrn2 sn ckn 0 sky130_fd_pr__res_high_po_1p41 l=0.5
EOF
}

# pin_loads: 300 fF of kit MIM behind an estimated 150 um of met3 (15 ohm, 20 fF) on clk1g, a
# kit flip-flop clock on fb and on tap
pin_loads() {
  cat <<EOF
cwpin clk1g 0 20f $ wire load, about 150 um of met3 to the converter
rwpin clk1g pin 15 $ wire resistance of the same 150 um
xcload pin 0 sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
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

# deck_tail FIN TSTOP FILE VECTORS LETS: trap at 50 steps a cycle of the tank clock. gmin and
# source stepping fail on the chain, so the operating point goes straight to a pseudo-transient
# of 1 us, long enough for the bias to start. KLU gives the same figures as the default solver
# here at about a third less time.
deck_tail() {
  cat <<EOF
.ic v(x1.qp)=1.4 v(x1.qn)=1.0
.options method=trap klu
.tran {1/($1)/50} $2
.control
optran 0 0 0 10n 1u 0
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

# agree A B TOLERANCE WHAT: stops the bench when two successive windows differ
agree() {
  awk -v a="$1" -v b="$2" -v t="$3" 'BEGIN { d = a - b; if (d < 0) d = -d; exit !(d <= t) }' || {
    echo "clkpath: $4 has not settled: $1 against $2 in successive windows" >&2
    exit 1
  }
}

# divides FILE FIN FROM: 1 when fb runs at FIN/32 and tap at FIN/64 from FROM, else 0. A stage
# that stops leaves too few edges, which counts as a miss.
divides() {
  local ok=1 pair period
  for pair in "v(fb) 32" "v(tap) 64"; do
    set -- "$1" "$2" "$3" $pair
    period=$("$MEAS" edges "$1" --signal "$4" --level "$half_vdd" --from "$3" 2>/dev/null |
      awk '$1 == "period_s" {print $3}') || period=""
    if [ -z "$period" ]; then ok=0; continue; fi
    awk -v p="$period" -v fin="$2" -v n="$5" 'BEGIN { r = p * fin; exit !(r > n - 0.5 && r < n + 0.5) }' || ok=0
  done
  echo $ok
}

vdd_nom=$(awk '/^\.param +vdd *=/ { sub(/.*= */, ""); print $1 }' "$SIGNOFF_HEADER")
[ -n "$vdd_nom" ] || { echo "no vdd in the corner header" >&2; exit 1; }
vclk_nom=$(calc "0.85 * $vdd_nom")
half_vdd=$(calc "$vdd_nom / 2")

# LIGHTEST LOAD
stage idle
# Oscillator stopped, its tank at vss: the operating point of the whole clock path. The bias
# must be up, because a dead bias would read as a light load. The deck keeps the default
# solver: the idle TSPC stages' dynamic nodes end the pseudo-transient elsewhere with KLU (the
# rail bench's copy of this deck read 0.173 instead of 0.146 mA at ss_hot).
{
  deck_head "idle, no clock"
  supplies "$vdd_nom" "$vclk_nom"
  tank_drive 4e9 0 0
  echo "x1 vdd vddclk 0 ckp ckn ib_cml ib_c2c clk1g fb tap clkpath"
  pin_loads
  cat <<EOF
.control
optran 0 0 0 10n 1u 0
op
let iclk_idle = -i(vclksrc)
let vib_cml = v(ib_cml)
print iclk_idle vib_cml > idle.txt
.endc
.end
EOF
} > clkpath_idle.sp
run_spice clkpath_idle.sp
i_light=$(awk '$1 == "iclk_idle" && $2 == "=" { print $3 }' idle.txt)
vib=$(awk '$1 == "vib_cml" && $2 == "=" { print $3 }' idle.txt)
[ -n "$i_light" ] && [ -n "$vib" ] || { echo "clkpath: no idle current in idle.txt" >&2; exit 1; }
awk -v v="$vib" 'BEGIN { exit !(v > 0.3) }' || { echo "clkpath: bias is off in the idle run (ib_cml $vib V)" >&2; exit 1; }

# OUTPUT BUFFER DEVICE VOLTAGES
# Every pair of terminals of every outbuf device, as a difference of two nodes of the main run.
# Pairs that several devices share appear once. Each entry is NAME=PLUS:MINUS, 0 for vss.
STRESS_PAIRS="in_vss=v(clk1g_core):0 in_rail=v(vclk_ob):v(clk1g_core) a1_in=v(xout.a1):v(clk1g_core)
a1_vss=v(xout.a1):0 a1_rail=v(vclk_ob):v(xout.a1) a2_a1=v(xout.a2):v(xout.a1) a2_vss=v(xout.a2):0
a2_rail=v(vclk_ob):v(xout.a2) a3_a2=v(xout.a3):v(xout.a2) a3_vss=v(xout.a3):0
a3_rail=v(vclk_ob):v(xout.a3) a3n_a2=v(xout.a3n):v(xout.a2) a3n_vss=v(xout.a3n):0
a3n_rail=v(vclk_ob):v(xout.a3n) pmos_dg=v(clk1g):v(xout.a3) pmos_sd=v(vdd_ob):v(clk1g)
pmos_sg=v(vdd_ob):v(xout.a3) nmos_dg=v(clk1g):v(xout.a3n) nmos_ds=v(clk1g):0"
STRESS_NAMES=$(for pair in $STRESS_PAIRS; do printf 'st_%s ' "${pair%%=*}"; done)
stress_lets() {
  local pair plus minus
  for pair in $STRESS_PAIRS; do
    plus=${pair#*=}; minus=${plus#*:}; plus=${plus%%:*}
    if [ "$minus" = 0 ]; then
      echo "let st_${pair%%=*} = $plus"
    else
      echo "let st_${pair%%=*} = $plus - $minus"
    fi
  done
}

# MAIN RUN AT 4 GHZ
stage main
# The blocks are wired here as in top/clkpath.spice, with a zero-volt source in every supply
# branch so that power can be split by block. Figures are read from 18 ns, after the AC
# coupling of cml2cmos and the chain have settled, and the rail current must agree over the
# two halves of that window.
{
  deck_head "main run, 4 GHz"
  supplies "$vdd_nom" "$vclk_nom"
  tank_drive 4e9 0.65 0.75
  cat <<EOF
vamclk vddclk_bus vddclk 0
vamlsd vdd_ls vdd 0
vamobd vdd_ob vdd 0
vamdiv vclk_div vddclk_bus 0
vamc2c vclk_c2c vddclk_bus 0
vamtspc vclk_tspc vddclk_bus 0
vamlsc vclk_ls vddclk_bus 0
vamobc vclk_ob vddclk_bus 0
xdiv vclk_div 0 ckp ckn ib_cml qp qn div_cml2
xc2c vclk_c2c 0 ib_c2c qp qn clk2g cml2cmos
xtspc1 vclk_tspc 0 clk2g clk1g_div clk1g_core tspc_div2
xtspc2 vclk_tspc 0 clk1g_div clk500m side500m tspc_div2
xtspc3 vclk_tspc 0 clk500m clk250m side250m tspc_div2
xtspc4 vclk_tspc 0 clk250m clk125m fb_in tspc_div2
xtspc5 vclk_tspc 0 clk125m clk62m5 tap_in tspc_div2
xtspc_dummy vclk_tspc 0 clk62m5 dummy_q dummy_side tspc_div2
xout vdd_ob vclk_ob 0 clk1g_core clk1g outbuf
xlsfb vdd_ls vclk_ls 0 fb_in fb level_up
xlstap vdd_ls vclk_ls 0 tap_in tap level_up
EOF
  pin_loads
  deck_tail 4e9 50n main.txt \
    "v(vdd) v(vddclk) v(clk2g) v(clk1g_core) v(fb_in) v(tap_in) v(pin) pin_fall pin_top pin_bottom v(fb) v(tap) i(vamdiv) i(vamlsd) i(vamobd) i(vamc2c) i(vamtspc) i(vamlsc) i(vamobc) i(vamclk) $STRESS_NAMES" \
    "let pin_fall = $vdd_nom - v(pin)
let pin_top = (v(pin) + $vdd_nom/2 + abs(v(pin) - $vdd_nom/2))/2
let pin_bottom = (v(pin) + $vdd_nom/2 - abs(v(pin) - $vdd_nom/2))/2
$(stress_lets)" | sed 's/^\.ic .*/.ic v(qp)=1.4 v(qn)=1.0/'
} > clkpath_main.sp
run_spice clkpath_main.sp

stage readings
from=18e-9
i_first=$(meas_value mean amp main.txt --signal 'i(vamclk)' --from $from --to 34e-9)
iclk=$(meas_value mean amp main.txt --signal 'i(vamclk)' --from 34e-9)
agree "$i_first" "$iclk" "$(calc "-0.01 * ($iclk)")" "the rail current in the main run"
vclk_run=$(meas_value mean amp main.txt --signal 'v(vddclk)' --from $from)
half_clk=$(calc "$vclk_run / 2")

c2c_duty=$(meas_value duty edges main.txt --signal 'v(clk2g)' --level "$half_clk" --from $from)
figure c2c_duty_pct "$(calc "100 * $c2c_duty")"

rise=$(meas_value delay_s delay main.txt --from-signal 'v(pin)' --to-signal 'v(pin)' \
  --level "$(calc "0.1 * $vdd_nom")" --level-to "$(calc "0.9 * $vdd_nom")" --from $from)
fall=$(meas_value delay_s delay main.txt --from-signal pin_fall --to-signal pin_fall \
  --level "$(calc "0.1 * $vdd_nom")" --level-to "$(calc "0.9 * $vdd_nom")" --from $from)
out_duty=$(meas_value duty edges main.txt --signal 'v(pin)' --level "$half_vdd" --from $from)
top_pk=$(meas_value amp_pk amp main.txt --signal pin_top --from $from)
bottom_pk=$(meas_value amp_pk amp main.txt --signal pin_bottom --from $from)
figure out_rise_ps "$(calc "1e12 * $rise")"
figure out_fall_ps "$(calc "1e12 * $fall")"
figure out_duty_pct "$(calc "100 * $out_duty")"
figure out_voh_v "$(calc "$half_vdd + 2 * $top_pk")"
figure out_vol_v "$(calc "$half_vdd - 2 * $bottom_pk")"
figure out_swing_pct "$(calc "100 * 2 * ($top_pk + $bottom_pk) / $vdd_nom")"

# Edge alternation at the pin over two windows of one tap period, rising and falling edges
# each. The figure is the worse edge, as a magnitude.
alternation_window() {
  alt_rise=$(meas_value alternation_rise_s alternation main.txt --signal 'v(pin)' --level "$half_vdd" --from "$1" --to "$2")
  alt_fall=$(meas_value alternation_fall_s alternation main.txt --signal 'v(pin)' --level "$half_vdd" --from "$1" --to "$2")
}
alternation_window 18e-9 34e-9
first_rise=$alt_rise first_fall=$alt_fall
alternation_window 34e-9 50e-9
agree "$(calc "1e12 * $first_rise")" "$(calc "1e12 * $alt_rise")" $ALT_TOL "the pin's rising-edge alternation"
agree "$(calc "1e12 * $first_fall")" "$(calc "1e12 * $alt_fall")" $ALT_TOL "the pin's falling-edge alternation"
figure out_alternation_ps "$(awk -v a="$first_rise" -v b="$alt_rise" -v c="$first_fall" -v d="$alt_fall" '
  BEGIN { r = (a + b) / 2; f = (c + d) / 2; if (r < 0) r = -r; if (f < 0) f = -f
          printf "%.6g", 1e12 * (r > f ? r : f) }')"
echo "clkpath: pin alternation $(calc "1e12 * ($first_rise + $alt_rise) / 2") ps rising, $(calc "1e12 * ($first_fall + $alt_fall) / 2") ps falling" >&2

# Largest voltage across two terminals of an outbuf device, over the same two windows
stress_window() {
  stress_out=$("$MEAS" peak main.txt --signals "$STRESS_NAMES" --from "$1" --to "$2") ||
    { echo "aboc_meas peak failed on main.txt" >&2; exit 1; }
  stress=$(printf '%s\n' "$stress_out" | awk '$1 == "peak" && $2 == "=" { print $3 }')
  stress_index=$(printf '%s\n' "$stress_out" | awk '$1 == "peak_signal" && $2 == "=" { print $3 }')
  [ -n "$stress" ] && [ -n "$stress_index" ] || { echo "aboc_meas peak gave no figure" >&2; exit 1; }
}
stress_window 18e-9 34e-9
first_stress=$stress
stress_window 34e-9 50e-9
agree "$first_stress" "$stress" $STRESS_TOL "the largest outbuf device voltage"
figure out_device_v "$(awk -v a="$first_stress" -v b="$stress" 'BEGIN { printf "%.6g", (a > b ? a : b) }')"
echo "clkpath: largest outbuf device voltage across $(echo $STRESS_NAMES | awk -v k="$stress_index" '{ print $k }')" >&2

delay_fb=$(meas_value delay_s delay main.txt --from-signal 'v(fb_in)' --to-signal 'v(fb)' \
  --level "$half_clk" --level-to "$half_vdd" --from $from)
delay_tap=$(meas_value delay_s delay main.txt --from-signal 'v(tap_in)' --to-signal 'v(tap)' \
  --level "$half_clk" --level-to "$half_vdd" --from $from)
figure fb_tap_skew_ps "$(calc "1e12 * (($delay_fb > $delay_tap) ? $delay_fb - $delay_tap : $delay_tap - $delay_fb)")"

# Power by block, from the supply branches
power() { meas_value power_w power main.txt --voltage "$1" --current "$2" --from $from; }
p_div=$(power 'v(vddclk)' 'i(vamdiv)')
p_c2c=$(power 'v(vddclk)' 'i(vamc2c)')
p_tspc=$(power 'v(vddclk)' 'i(vamtspc)')
p_lsd=$(power 'v(vdd)' 'i(vamlsd)')
p_lsc=$(power 'v(vddclk)' 'i(vamlsc)')
p_obd=$(power 'v(vdd)' 'i(vamobd)')
p_obc=$(power 'v(vddclk)' 'i(vamobc)')
cml_mw=$(calc "1e3 * ($p_div + $p_c2c)")
tspc_mw=$(calc "1e3 * ($p_tspc + $p_lsd + $p_lsc)")
outbuf_mw=$(calc "1e3 * ($p_obd + $p_obc)")
figure power_clkpath_mw "$(calc "$cml_mw + $tspc_mw + $outbuf_mw")"
figure cml_mw "$cml_mw"
figure tspc_mw "$tspc_mw"
figure outbuf_mw "$outbuf_mw"
figure iclk_ma "$(calc "-1e3 * $iclk")"

# DIVISION RANGE
stage range
# Every other frequency runs the whole top level, long enough for two tap periods after
# settling, and 4 GHz is read from the main run. The range is the contiguous run of passing
# frequencies around 4 GHz. The run at the top of the tuning range gives the heaviest load,
# the rail current over each of its last two tap periods.
top_deck() {
  # top_deck NAME FIN TSTOP
  {
    deck_head "$1"
    supplies "$vdd_nom" "$vclk_nom"
    tank_drive "$2" 0.65 0.75
    echo "x1 vdd vddclk 0 ckp ckn ib_cml ib_c2c clk1g fb tap clkpath"
    pin_loads
    deck_tail "$2" "$3" "$1.txt" "v(ckp) v(vddclk) v(x1.clk1g_core) v(clk1g) v(fb) v(tap) iclk" \
      "let iclk = -i(vclksrc)"
  } > "$1.sp"
  run_spice "$1.sp"
}

settle=10e-9
passes=""
for ghz in $RANGE_GHZ; do
  fin=$(calc "$ghz * 1e9")
  if [ "$ghz" = 4.0 ]; then
    ok=$(divides main.txt "$fin" $settle)
  else
    tstop=$(calc "$settle + 2.2 * 64 / $fin")
    top_deck "range_$ghz" "$fin" "$tstop"
    ok=$(divides "range_$ghz.txt" "$fin" $settle)
  fi
  echo "clkpath: $ghz GHz divides correctly: $ok" >&2
  passes="$passes $ghz:$ok"
  if [ "$ghz" = "$HEAVY_GHZ" ]; then
    [ "$ok" = 1 ] || { echo "clkpath: no heaviest load, the chain fails at $ghz GHz" >&2; exit 1; }
    tap=$(calc "64 / $fin")
    i_first=$(meas_value mean amp "range_$ghz.txt" --signal iclk --from "$(calc "$tstop - 2 * $tap")" --to "$(calc "$tstop - $tap")")
    i_heavy=$(meas_value mean amp "range_$ghz.txt" --signal iclk --from "$(calc "$tstop - $tap")" --to "$tstop")
    agree "$i_first" "$i_heavy" "$(calc "0.01 * $i_heavy")" "the rail current at $ghz GHz"
  fi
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
figure iclk_light_ma "$(calc "1e3 * $i_light")"
figure iclk_heavy_ma "$(calc "1e3 * $i_heavy")"

# DELAY PUSHING
# The committed deck model_clk_push.sp, as the model bench runs it, four times: vddclk 15 mV
# below and above nominal, then vdd 30 mV below and above. Each run starts from its own
# operating point, so the bias has settled at its vdd. Each pin edge (both ways, at half of
# vdd) and each fb rising edge is read as its phase against the 4 GHz drive, modulo a tank
# period, over two windows of one tap period (16 ns, the pattern of the chain's loads) from
# 16 ns, where the pin's phase has settled within 0.2 ps and fb's within 0.1 ps. The two windows
# must agree, and their mean is the run's delay. The runs keep the default solver: with KLU the
# fb delay moved by about 0.02 ps at ss_hot, which is 0.3 ps/V of push_fb_vdd_ps_per_v.
PUSH_FROM=16e-9
PUSH_STOP="$(calc "($PUSH_FROM + 32e-9) * 1e9")n"
push_run() {
  # push_run NAME VDD VDDCLK
  sed -e "s#@STDCELLS@#$KIT_CELLS#g" -e "s#@TOP@#$ROOT/top#g" -e "s#@STOP@#$PUSH_STOP#" \
    -e "s#@VDD@#$2#" -e "s#@VDDCLK@#$3#" "$ROOT/benches/model_clk_push.sp" > "$1.sp"
  if grep -q '@[A-Z_]*@' "$1.sp"; then
    echo "clkpath: unfilled field in $1.sp" >&2
    exit 1
  fi
  run_spice "$1.sp"
  mv model_clk_push.txt "$1.txt"
}
stage pushing
push_run push_clk_lo "$vdd_nom" "$(calc "$vclk_nom - $STEP_VDDCLK")"
push_run push_clk_hi "$vdd_nom" "$(calc "$vclk_nom + $STEP_VDDCLK")"
push_run push_vdd_lo "$(calc "$vdd_nom - $STEP_VDD")" "$vclk_nom"
push_run push_vdd_hi "$(calc "$vdd_nom + $STEP_VDD")" "$vclk_nom"

# window_phase FILE SIGNAL FROM TO [--falling]: mean phase of the edges in a window against the
# drive (ps), unwrapped about the first edge read for this signal, into phase
window_phase() {
  "$MEAS" crossings "$1" --signal "$2" --level 0 --from "$3" --to "$4" $5 \
    --list push_window.list > /dev/null || { echo "clkpath: no $2 edge from $3 to $4 in $1" >&2; exit 1; }
  if [ -z "$reference" ]; then
    reference=$(awk 'NR == 1 { p = $1 * 1e12; printf "%.6f\n", p - 250 * int(p / 250) }' push_window.list)
  fi
  phase=$(awk -v ref="$reference" '
    function wrap(x) { while (x > 125) x -= 250; while (x <= -125) x += 250; return x }
    { p = $1 * 1e12; sum += wrap(p - 250 * int(p / 250) - ref); n++ }
    END { if (!n) exit 1; printf "%.6f\n", sum / n }' push_window.list)
}

# push_slopes SIGNAL [--falling]: delay change per V of vddclk and of vdd (ps/V), into
# slope_vddclk and slope_vdd
push_slopes() {
  local run first means=""
  reference=""
  for run in push_clk_lo push_clk_hi push_vdd_lo push_vdd_hi; do
    window_phase $run.txt "$1" $PUSH_FROM "$(calc "$PUSH_FROM + 16e-9")" "${2:-}"
    first=$phase
    window_phase $run.txt "$1" "$(calc "$PUSH_FROM + 16e-9")" "$(calc "$PUSH_FROM + 32e-9")" "${2:-}"
    agree "$first" "$phase" $PUSH_TOL "the $1${2:+ ($2)} delay in $run"
    means="$means $(calc "($first + $phase) / 2")"
  done
  echo $means | awk '{ for (k = 1; k <= 3; k += 2) { d = $(k + 1) - $k; if (d > 100 || d < -100) exit 1 } }' || {
    echo "clkpath: the $1 delay moves by over 100 ps between two runs, too near half a tank period to read" >&2
    exit 1
  }
  slope_vddclk=$(echo $means | awk -v dv=$STEP_VDDCLK '{ printf "%.6g\n", ($2 - $1) / (2 * dv) }')
  slope_vdd=$(echo $means | awk -v dv=$STEP_VDD '{ printf "%.6g\n", ($4 - $3) / (2 * dv) }')
}

# The pin figure is the edge that moves most, with its sign
push_slopes pin_mid
rise_vddclk=$slope_vddclk rise_vdd=$slope_vdd
push_slopes pin_mid --falling
fall_vddclk=$slope_vddclk fall_vdd=$slope_vdd
push_slopes fb_mid
larger() { awk -v a="$1" -v b="$2" 'BEGIN { print ((a < 0 ? -a : a) >= (b < 0 ? -b : b)) ? a : b }'; }
figure push_out_vddclk_ps_per_v "$(larger "$rise_vddclk" "$fall_vddclk")"
figure push_out_vdd_ps_per_v "$(larger "$rise_vdd" "$fall_vdd")"
figure push_fb_vddclk_ps_per_v "$slope_vddclk"
figure push_fb_vdd_ps_per_v "$slope_vdd"
echo "clkpath: pin rising edge $rise_vddclk and $rise_vdd ps/V, falling edge $fall_vddclk and $fall_vdd ps/V (vddclk, vdd)" >&2

echo "clkpath: wall time $(( $(date +%s) - started )) s" >&2
