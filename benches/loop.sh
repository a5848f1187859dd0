#!/usr/bin/env bash
. benches/common.sh
. "$ROOT/benches/osc_lib.sh"

KIT_CELLS="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
FORM=${LOOP_FORM:-two_run}             # two_run, or whole for the full transistor settling run
TARGET_HZ=4.0e9
REF_PERIOD=8e-9
PHASE_STEP=1e-9                         # initial phase error, fb ahead of ref
SETTLE_TIME=2.2e-6                      # pump on to end of the settling run
STEP=5e-12                              # 50 steps a cycle at 4 GHz
started=$(date +%s)

calc() { awk "BEGIN { printf \"%.9g\", $1 }"; }
pick() {
  local value
  value=$(awk -v name="$1" '$1 == name { print $3 }' "$2")
  [ -n "$value" ] || { echo "loop: no $1 in $2" >&2; exit 1; }
  echo "$value"
}
elapsed() { echo "loop $SIGNOFF_CORNER: $1 after $(( $(date +%s) - started )) s" >&2; }

half=$(calc "$SIGNOFF_VDD / 2")

# osc_vctrl_load CODE DUAL VCTRL TRIM: capacitance the running oscillator puts on vctrl, from
# the charge that a 50 mV step draws, less the current before the step
osc_vctrl_load() {
  local before after step_v=0.05
  OSC_CYCLES=42 osc_deck vload "$1" "$2" "pwl(0 $3 5n $3 5.05n $(calc "$3 + $step_v"))" "$4" 50
  sed -i 's/^wrdata \(.*\)$/wrdata \1 i(vctl)/' vload.sp
  run_spice vload.sp
  "$MEAS" amp vload.dat --signal 'i(vctl)' --from 2e-9 --to 5e-9 > vload_before.meas
  "$MEAS" amp vload.dat --signal 'i(vctl)' --from 5e-9 --to 11e-9 > vload_after.meas
  before=$(pick mean vload_before.meas)
  after=$(pick mean vload_after.meas)
  calc "-($after - $before) * 6e-9 / $step_v"
}

# OSCILLATOR PRESET
# Bank code, trim and vctrl for 4.0 GHz in dual-core mode, from short runs at the loop's step
# The first code search runs at a middle trim, as the logic's coarse trim does before it
trip=$(calc "0.74 * $SIGNOFF_VDD")
code=$(osc_find_code 1 "$TARGET_HZ" "$half" 20)
trim=$(osc_trim_search 1 "$code" "$half" "$trip")
code=$(osc_find_code 1 "$TARGET_HZ" "$half" "$trim")
f_low=$(osc_freq preset_low "$code" 1 0.7 "$trim" 50)
f_high=$(osc_freq preset_high "$code" 1 1.1 "$trim" 50)
kvco=$(calc "($f_high - $f_low) / 0.4")
vset=$(calc "0.7 + ($TARGET_HZ - $f_low) / $kvco")
awk -v v="$vset" -v k="$kvco" 'BEGIN { exit !(k > 0 && v > 0.4 && v < 1.4) }' || {
  echo "loop: no vctrl in 0.4..1.4 V gives 4.0 GHz at code $code (Kvco $kvco Hz/V, vctrl $vset V)" >&2
  exit 1
}
f0=$(calc "$f_low + $kvco * ($vset - 0.7)")
cvco=$(osc_vctrl_load "$code" 1 "$vset" "$trim")
elapsed "preset code $code trim $trim vctrl $vset V Kvco $kvco Hz/V load $cvco F"

code_bits() {
  awk -v c="$1" -v n="$2" 'BEGIN {
    for (b = n - 1; b >= 0; b--) printf "%s ", (int(c / 2 ^ b) % 2) ? "hi" : "lo" }'
}

# BENCH SURROUNDINGS
# Reference through 50 ohm with 50 ps edges into kit inverters, control bits from kit tie
# cells and kit buffers, all on a bench supply of their own. settle is high for the first
# 10 ns, as in reset, so the clock rail's reference starts settled. vctrl is preset through a kit
# transmission gate from a bench source, which holds it while the oscillator and dividers start
# and opens at RELEASE. The pump is enabled at PUMP_AT, two reference cycles earlier, so its
# dummy node has settled by the release.
surroundings() {
  delay=$1; pump_at=$2; release=$3
  cat <<DECK
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vref ref_source 0 pulse(0 {vdd} $delay 50p 50p 3.95n $REF_PERIOD)
rref ref_source ref_in 50
xref1 ref_in 0 0 vbench vbench ref_b sky130_fd_sc_hd__inv_2
xref2 ref_b 0 0 vbench vbench ref sky130_fd_sc_hd__inv_4
xtie 0 0 vbench vbench hi lo sky130_fd_sc_hd__conb_1
vsettle settle_source 0 pulse({vdd} 0 10n 50p 50p 1 2)
xsettle settle_source 0 0 vbench vbench settle sky130_fd_sc_hd__buf_1
vpump pump_source 0 pulse(0 {vdd} $pump_at 50p 50p 1 2)
xpump pump_source 0 0 vbench vbench cp_en sky130_fd_sc_hd__buf_1
vpreset preset 0 $vset
vhold hold_source 0 pulse({vdd} 0 $release 50p 50p 1 2)
xhold hold_source 0 0 vbench vbench hold sky130_fd_sc_hd__buf_2
xhold_b hold 0 0 vbench vbench hold_b sky130_fd_sc_hd__inv_2
xpre_n vctrl hold preset 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=10.29 ps=10.29
xpre_p vctrl hold_b preset vbench sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=2.9 pd=20.29 ps=20.29
DECK
}

# SETTLING RUN
# Behavioural oscillator and dividers fitted above; pfd, pump, filter, bias, rail and the
# fb level shifter on transistors
settling_deck() {
  name=$1; delay=$2; pump_at=$3; release=$4; stop=$5
  cat > "$name.sp" <<DECK
loop settling run, behavioural oscillator and dividers
.include cells_and_corner.spice
.include $ROOT/top/loop_core.spice
.include $ROOT/benches/standin/vco_div.spice
.include $KIT_CELLS
.option method=trap
$(surroundings "$delay" "$pump_at" "$release")
xcore vdd 0 ref fb vctrl late vddclk hi settle lo cp_en hi lo ib_vco ib_cml ib_c2c ib_pd loop_core
* late into a kit flip-flop D pin of the logic, clock held
xlate_load lo late hi 0 0 vbench vbench late_q sky130_fd_sc_hd__dfrtp_1
xosc vctrl fb_clk vddclk 0 vco_div_standin f0=$f0 kvco=$kvco v0=$vset cload=$cvco
xshift vdd vddclk 0 fb_clk fb level_up
.ic v(vctrl)=$vset v(xcore.xlpf.zero)=$vset v(xosc.x)=1 v(xosc.y)=0
.control
set wr_singlescale
set wr_vecnames
tran 20p $stop 0 40p
wrdata $name.txt v(ref) v(fb) v(vctrl)
.endc
.end
DECK
}

# TRANSISTOR RUN
# The whole loop on transistors, from the same preset
transistor_deck() {
  name=$1; delay=$2; pump_at=$3; release=$4; stop=$5
  cat > "$name.sp" <<DECK
loop transistor run
.include cells_and_corner.spice
.include $ROOT/top/loop_core.spice
.include $ROOT/top/vco.spice
.include $ROOT/top/clkpath.spice
.include $ROOT/top/aboc.spice
.include $KIT_CELLS
.option method=trap
$(surroundings "$delay" "$pump_at" "$release")
xaboc vdd 0 ref clk1g tap vctrl amp_hi late hi settle lo cp_en hi lo $trim_bits $code_bits hi aboc
* late into a kit flip-flop D pin of the logic, clock held
xlate_load lo late hi 0 0 vbench vbench late_q sky130_fd_sc_hd__dfrtp_1
* Output pin: 300 fF behind an estimated 150 um of met3 (15 ohm, 20 fF)
rpin clk1g pin 15
cpin_wire pin 0 20f
cpin pin 0 300f
* Tap into a kit flip-flop clock pin of the logic
xtap_load tap 0 0 vbench vbench tap_b sky130_fd_sc_hd__inv_1
.control
set wr_singlescale
set wr_vecnames
* Newton, gmin and source stepping all fail on the whole loop, so the operating point comes
* straight from ngspice's transient start-up, which ignores .ic. The transmission gate holds
* vctrl, C1 charges to it during the start-up, and the oscillator starts from the imbalance
* of core A's loads within about 8 ns.
optran $OPTRAN
tran $STEP $stop 0 $STEP
wrdata $name.txt v(ref) v(xaboc.fb) v(vctrl) v(xaboc.ap) v(xaboc.an) v(vdd) i(vdd)
.endc
.end
DECK
}

# align NAME LEAD FB: from a pre-run whose reference starts only at 38 ns (two edges), the source
# delay that puts the first ref edge LEAD seconds after the first fb edge past 24 ns, when the
# oscillator and dividers have started, the pump's enable half a nanosecond after that ref
# edge, and the release two reference cycles later. Until its first edge the reference is low,
# so every earlier fb edge has left the PFD with dn set; the first ref edge clears it, and the
# PFD pairs each later fb edge with the ref edge LEAD after it. The pre-run is identical to
# the run up to that first ref edge.
align() {
  "$MEAS" edges "$1.txt" --signal 'v(ref)' --level "$half" > "$1.ref.meas"
  "$MEAS" edges "$1.txt" --signal "$3" --level "$half" --from 24e-9 --to 40.5e-9 > "$1.fb.meas"
  buffer=$(calc "$(pick first_s "$1.ref.meas") - 38e-9")
  fb_edge=$(pick first_s "$1.fb.meas")
  echo "$(calc "$fb_edge + $2 - $buffer") $(calc "$fb_edge + $2 + 0.5e-9")" \
    "$(calc "$fb_edge + $2 + 0.5e-9 + 2 * $REF_PERIOD")"
}

trim_bits=$(code_bits "$trim" 5)
code_bits=$(code_bits "$code" 6)
standin_vset=$vset

# The transistor run starts in lock with a small error to show the sign of the correction in
# the two-run form, and with the full step when it is the settling run itself
if [ "$FORM" = whole ]; then
  start_error=$PHASE_STEP
  run_time=$SETTLE_TIME
else
  start_error=30e-12              # fb ahead of ref
  run_time=$(calc "11.5 * $REF_PERIOD")
fi
# The transient start-up that finds the operating point fails at some corners with one step and
# length and works with another, so the pre-run tries them in turn and the run keeps the one
# that worked, which also keeps the two runs identical up to the first ref edge
OPTRAN=
for setting in "0 0 0 100n 10u 0" "0 0 0 20n 4u 0" "0 0 0 1n 200n 0"; do
  OPTRAN=$setting
  transistor_deck loop_pre 38e-9 1 1 48e-9
  if ngspice -b loop_pre.sp > loop_pre.log 2>&1 && grep -q '^No. of Data Rows : [1-9]' loop_pre.log; then
    break
  fi
  echo "loop $SIGNOFF_CORNER: operating point failed with optran $setting" >&2
  OPTRAN=
done
[ -n "$OPTRAN" ] || { echo "loop: no operating point for the transistor run" >&2; exit 1; }
check_spice_log loop_pre.log

# The whole loop runs a few MHz away from the oscillator bench at the same vctrl, because the
# loads and the bias differ, so vctrl is preset again from the pre-run's own frequency
"$MEAS" freq loop_pre.txt --signal 'v(xaboc.ap)' --minus 'v(xaboc.an)' --from 20e-9 > loop_pre.freq.meas
f_pre=$(pick freq_hz loop_pre.freq.meas)
vset=$(calc "$vset - ($f_pre - $TARGET_HZ) / $kvco")
elapsed "transistor pre-run at $f_pre Hz, vctrl preset again to $vset V"
transistor_deck loop_pre 38e-9 1 1 48e-9
run_spice loop_pre.sp
elapsed "transistor pre-run done with optran $OPTRAN"
set -- $(align loop_pre "$start_error" 'v(xaboc.fb)')
[ $# -eq 3 ] || { echo "loop: no alignment from the transistor pre-run" >&2; exit 1; }
loop_timing=("$@")
loop_release=$3
loop_stop=$(calc "$loop_release + $run_time")

# SETTLING RUN
# Run once the whole loop has shown an operating point, so a corner where it has none stops
# before the settling run's eight minutes. The stand-in keeps the preset it was fitted at.
transistor_vset=$vset
vset=$standin_vset
if [ "$FORM" = two_run ]; then
  settling_deck settle_pre 38e-9 1 1 48e-9
  run_spice settle_pre.sp
  set -- $(align settle_pre "$PHASE_STEP" 'v(fb)')
  [ $# -eq 3 ] || { echo "loop: no alignment from the settling pre-run" >&2; exit 1; }
  settle_release=$3
  settling_deck settle "$1" "$2" "$3" "$(calc "$settle_release + $SETTLE_TIME")"
  run_spice settle.sp
  "$MEAS" phase settle.txt --ref 'v(ref)' --fb 'v(fb)' --level "$half" --cycles 10 \
    --series settle.series > settle.meas
  "$MEAS" phase settle.txt --ref 'v(ref)' --fb 'v(fb)' --level "$half" --cycles 1 \
    --from "$settle_release" --to "$(calc "$settle_release + 2 * $REF_PERIOD")" > settle_start.meas
  lock_pp=$(pick lock_pp_ps settle.meas)
  start_ps=$(pick phase_first_ps settle_start.meas)
  elapsed "settling run done"
fi
vset=$transistor_vset

transistor_deck loop "${loop_timing[@]}" "$loop_stop"
run_spice loop.sp
elapsed "transistor run done"

"$MEAS" lock loop.txt --ref 'v(ref)' --fb 'v(xaboc.fb)' --level "$half" --osc 'v(xaboc.ap)' \
  --osc-minus 'v(xaboc.an)' --cycles 10 --ratio 32 > loop.meas
"$MEAS" phase loop.txt --ref 'v(ref)' --fb 'v(xaboc.fb)' --level "$half" --cycles 10 \
  --from "$loop_release" --series loop.series > loop_phase.meas
last_ten=$(calc "$loop_stop - 10 * $REF_PERIOD")
"$MEAS" power loop.txt --voltage 'v(vdd)' --current 'i(vdd)' --from "$last_ten" > power.meas
"$MEAS" amp loop.txt --signal 'v(vctrl)' --from "$loop_release" --to "$(calc "$loop_release + $REF_PERIOD")" > vctrl_start.meas
"$MEAS" amp loop.txt --signal 'v(vctrl)' --from "$(calc "$loop_stop - $REF_PERIOD")" > vctrl_end.meas

if [ "$FORM" = whole ]; then
  lock_pp=$(pick lock_pp_ps loop.meas)
  start_ps=$(pick phase_first_ps loop_phase.meas)
fi

# A fb edge that lags its ref edge must raise vctrl, because Kvco is positive
vctrl_move=$(calc "$(pick mean vctrl_end.meas) - $(pick mean vctrl_start.meas)")
first_error=$(pick phase_first_ps loop_phase.meas)
correction_ok=$(awk -v e="$first_error" -v dv="$vctrl_move" 'BEGIN { print (e * dv > 0) ? 1 : 0 }')

# FIGURES
figure code "$code"
figure trim "$trim"
figure vset_v "$vset"
figure kvco_mhz_v "$(calc "$kvco / 1e6")"
figure cvco_pf "$(calc "$cvco * 1e12")"
figure start_error_ps "$start_ps"
figure lock_pp_ps "$lock_pp"
figure transistor_pp_ps "$(pick lock_pp_ps loop.meas)"
figure count_err "$(pick count_err loop.meas)"
figure correction_ok "$correction_ok"
figure power_mw "$(calc "$(pick power_w power.meas) * 1e3")"
elapsed "done, $FORM form"
