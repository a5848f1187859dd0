# Sourced by benches/model.sh in its loop form, once the phase-step table is written. It uses the
# preset (code, trim, dual_vctrls, dual_freqs) and the table of the characterisation above.

FORM_RUNS=${LOOP_FORM:-two_run}        # two_run, or whole for the full transistor settling run
REF_PERIOD=8e-9
PHASE_STEP=1e-9                         # initial phase error, fb ahead of ref
SETTLE_TIME=2.2e-6                      # release to end of the settling run
STEP=5e-12                              # 50 steps a cycle at 4 GHz
START_OFFSET=5e-12                      # the run in lock starts fb this much ahead of lock
PRESET_TOLERANCE=1e6                    # pre-run frequency against 4.0 GHz
PRESET_TRIES=4
RAIL_TOLERANCE=0.005                    # vddclk drift from 18 to 38 ns of a pre-run, V
PRE_REF=30e-9                           # the reference's first edge in a transistor pre-run
PRE_STOP=40e-9
ISEL=2                                  # the bench's pump setting, isel 10
started=$(date +%s)

pick() {
  local value
  value=$(awk -v name="$1" '$1 == name { print $3 }' "$2")
  [ -n "$value" ] || { echo "loop: no $1 in $2" >&2; exit 1; }
  echo "$value"
}
elapsed() { echo "loop $SIGNOFF_CORNER: $1 after $(( $(date +%s) - started )) s" >&2; }

# tuning VCTRL: frequency and slope of the preset code's curve at VCTRL, inside its points
tuning() {
  awk -v v="$1" -v xs="$dual_vctrls" -v ys="$dual_freqs" 'BEGIN {
    n = split(xs, x, " "); split(ys, y, " ")
    if (v < x[1] || v > x[n]) exit 1
    for (k = 1; k < n; k++) if (v <= x[k + 1]) break
    slope = (y[k + 1] - y[k]) / (x[k + 1] - x[k])
    printf "%.9g %.9g\n", y[k] + slope * (v - x[k]), slope }'
}

# vctrl_for HZ: vctrl on the preset code's curve where it runs at HZ
vctrl_for() {
  awk -v f="$1" -v xs="$dual_vctrls" -v ys="$dual_freqs" 'BEGIN {
    n = split(xs, x, " "); split(ys, y, " ")
    for (k = 1; k < n; k++)
      if ((y[k] - f) * (y[k + 1] - f) <= 0 && y[k] != y[k + 1]) {
        printf "%.6f\n", x[k] + (f - y[k]) * (x[k + 1] - x[k]) / (y[k + 1] - y[k]); exit 0 }
    exit 1 }'
}

# OSCILLATOR PRESET
vset=$(vctrl_for "$TARGET_HZ") || {
  echo "loop: code $code does not reach 4.0 GHz between $(echo $dual_vctrls | cut -d' ' -f1) and" \
    "$(echo $dual_vctrls | awk '{ print $NF }') V" >&2
  exit 1
}
kvco=$(tuning "$vset" | cut -d" " -f2)

# vctrl load of the running oscillator: the charge that a 50 mV step draws, less the current
# before the step
OSC_CYCLES=42 osc_deck vload "$code" 1 "pwl(0 $vset 5n $vset 5.05n $(calc "$vset + 0.05"))" "$trim" 50
sed -i 's/^wrdata \(.*\)$/wrdata \1 i(vctl)/' vload.sp
run_spice vload.sp
load_before=$(measure amp vload.dat mean --signal 'i(vctl)' --from 2e-9 --to 5e-9)
load_after=$(measure amp vload.dat mean --signal 'i(vctl)' --from 5e-9 --to 11e-9)
cvco=$(calc "-($load_after - $load_before) * 6e-9 / 0.05")
elapsed "preset code $code trim $trim vctrl $vset V Kvco $kvco Hz/V load $cvco F"

code_bits() {
  awk -v c="$1" -v n="$2" 'BEGIN {
    for (b = n - 1; b >= 0; b--) printf "%s ", (int(c / 2 ^ b) % 2) ? "hi" : "lo" }'
}
trim_bits=$(code_bits "$trim" 5)
code_bits=$(code_bits "$code" 6)

# PRESET GATE
# The bench's transmission gate holds vctrl at the preset until the release. Half-size dummies
# with source and drain on vctrl, driven from the opposite phase, take back the half of each
# switch's channel and overlap charge that goes to vctrl when it opens. What is left is read
# here on the filter and the oscillator's load alone and printed beside the pump's charge.
fill loop_preset.sp loop_preset.sp VSET="$vset" \
  CORES_SIDE="$(awk -v c="$cvco" 'BEGIN { printf "%.3f", sqrt(c / 2e-15) }')"
run_spice loop_preset.sp
preset_charge=$(awk -v c2="$filter_c2" -v cv="$cvco" '
  $1 == "vctrl_after" { after = $3 } $1 == "vctrl_before" { before = $3 }
  END { if (after == "" || before == "") exit 1; printf "%.6g\n", (after - before) * (c2 + cv) }' \
  loop_preset.log) || { echo "loop: no vctrl reading in loop_preset.log" >&2; exit 1; }

# BENCH SURROUNDINGS
# Reference through 50 ohm with 50 ps edges into kit inverters, control bits from kit tie
# cells and kit buffers, all on a bench supply of their own. settle is high for the first
# 10 ns, as in reset, so the clock rail's reference starts settled. vctrl is preset through a
# kit transmission gate from a bench source, charge-balanced by half-size dummies, which holds
# it while the oscillator and dividers start and opens at RELEASE. The pump is acquired (park
# falls, cp_en rises) at PUMP_AT, one reference cycle earlier, because its currents settle
# within a nanosecond of the acquire. The single steps are pwl sources, because a pulse source
# with a one-second width ended runs in "timestep too small" at unrelated times.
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
vsettle settle_source 0 pwl(0 {vdd} 10n {vdd} 10.05n 0)
xsettle settle_source 0 0 vbench vbench settle sky130_fd_sc_hd__buf_1
vpump pump_source 0 pwl(0 0 $pump_at 0 $(awk -v t="$pump_at" 'BEGIN { printf "%.9e", t + 50e-12 }') {vdd})
xpump pump_source 0 0 vbench vbench cp_en sky130_fd_sc_hd__buf_1
xpark pump_source 0 0 vbench vbench park sky130_fd_sc_hd__inv_1
vpreset preset 0 $vset
vhold hold_source 0 pwl(0 {vdd} $release {vdd} $(awk -v t="$release" 'BEGIN { printf "%.9e", t + 50e-12 }') 0)
xhold hold_source 0 0 vbench vbench hold sky130_fd_sc_hd__buf_2
xhold_b hold 0 0 vbench vbench hold_b sky130_fd_sc_hd__inv_2
xpre_n vctrl hold preset 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=10.29 ps=10.29
xpre_p vctrl hold_b preset vbench sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=2.9 pd=20.29 ps=20.29
xpre_nd vctrl hold_b vctrl 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpre_pd vctrl hold vctrl vbench sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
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
xcore vdd 0 ref fb vctrl late vddclk hi settle park cp_en hi lo ib_vco ib_cml ib_c2c ib_pd loop_core
* late into a kit flip-flop D pin of the logic, clock held
xlate_load lo late hi 0 0 vbench vbench late_q sky130_fd_sc_hd__dfrtp_1
xosc vctrl fb_clk vddclk 0 vco_div_standin f0=$TARGET_HZ kvco=$kvco v0=$vset cload=$cvco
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
# The whole loop on transistors, from a state in which every node is given (.ic with uic), so
# no operating point is solved at the start of a run. Newton, gmin and source stepping all fail
# on the whole deck, with the kit varactor's model overflowing a cosh, and ngspice's transient
# start-up (optran) converges at ff_cold only when it ends within 200 ns, before the pump's
# mirror gate, the bias and the clock rail's decoupling have settled. The state therefore
# comes from two operating points: the whole loop's from optran, and the loop core's own
# (bias, clock rail, PFD, pump and filter, with vctrl at the preset), which replaces every node
# of the loop core and the rail.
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
xaboc vdd 0 ref clk1g tap vctrl amp_hi late hi settle park cp_en hi lo $trim_bits $code_bits hi aboc
* late into a kit flip-flop D pin of the logic, clock held
xlate_load lo late hi 0 0 vbench vbench late_q sky130_fd_sc_hd__dfrtp_1
* Output pin: 300 fF behind an estimated 150 um of met3 (15 ohm, 20 fF)
rpin clk1g pin 15
cpin_wire pin 0 20f
cpin pin 0 300f
* Tap into a kit flip-flop clock pin of the logic
xtap_load tap 0 0 vbench vbench tap_b sky130_fd_sc_hd__inv_1
$START_LINES
.control
set wr_singlescale
set wr_vecnames
$START_CONTROL
DECK
}

# start_deck NAME DELAY PUMP_AT RELEASE STOP: a run from the start state
start_deck() {
  START_LINES=".include loop_ic.spice
.ic v(vctrl)=$vset v(xaboc.xloop.xlpf.zero)=$vset v(preset)=$vset"
  START_CONTROL="save v(ref) v(xaboc.fb) v(vctrl) v(xaboc.ap) v(xaboc.an) v(vdd) i(vdd) v(xaboc.vddclk) @m.xaboc.xloop.xcp.xup.msky130_fd_pr__pfet_01v8[id] @m.xaboc.xloop.xcp.xdn.msky130_fd_pr__nfet_01v8[id] @m.xaboc.xloop.xreg.xmpass.msky130_fd_pr__pfet_01v8[id] v(xaboc.xloop.xreg.damp)
tran $STEP $5 0 $STEP uic
let i_pump = @m.xaboc.xloop.xcp.xup.msky130_fd_pr__pfet_01v8[id] - @m.xaboc.xloop.xcp.xdn.msky130_fd_pr__nfet_01v8[id]
let i_rail = @m.xaboc.xloop.xreg.xmpass.msky130_fd_pr__pfet_01v8[id]
wrdata $1.txt v(ref) v(xaboc.fb) v(vctrl) v(xaboc.ap) v(xaboc.an) v(vdd) i(vdd) v(xaboc.vddclk) i_pump i_rail v(xaboc.xloop.xreg.damp)
.endc
.end"
  transistor_deck "$@"
  run_spice "$1.sp"
  # the run proper needs the clock rail within 5% of its nominal 0.85 * VDD at 20 ns
  [ "$1" = loop ] || return 0
  awk -v v="$("$MEAS" mean "$1.txt" --signals 'v(xaboc.vddclk)' --from 19e-9 --to 20e-9 | awk '{ print $3 }')" \
      -v vdd="$SIGNOFF_VDD" 'BEGIN { d = v / (0.85 * vdd) - 1; exit !(v != "" && d < 0.05 && d > -0.05) }' || {
    echo "loop: the clock rail is not up at 20 ns in $1" >&2
    exit 1
  }
}

# START STATE
# The whole loop's operating point from optran, with the step and length tried in turn
OPTRAN=
for setting in "0 0 0 1n 200n 0" "0 0 0 20n 4u 0" "0 0 0 100n 10u 0"; do
  START_LINES=""
  START_CONTROL="optran $setting
op
wrdata loop_op.txt all
.endc
.end"
  transistor_deck loop_op 38e-9 1 1 48e-9
  if ngspice -b loop_op.sp > loop_op.log 2>&1 && [ -s loop_op.txt ] &&
     ! grep -qiE 'timestep too small|^error' loop_op.log; then
    OPTRAN=$setting
    break
  fi
  echo "loop $SIGNOFF_CORNER: operating point failed with optran $setting" >&2
done
[ -n "$OPTRAN" ] || { echo "loop: no operating point for the transistor run" >&2; exit 1; }
# Block operating points: the oscillator with its bias, divider and detector at the preset
# (gmin stepping, as in the oscillator bench), and the loop core with the clock path's mean
# current on the rail. That current is read from each run's regulator and carried to the next.
vco_bits=$(awk -v t="$trim" -v c="$code" 'BEGIN {
  for (b = 4; b >= 0; b--) printf "vt%d t%d 0 %s\\n", b, b, (int(t / 2 ^ b) % 2) ? "{vdd}" : 0
  for (b = 5; b >= 0; b--) printf "vc%d c%d 0 %s\\n", b, b, (int(c / 2 ^ b) % 2) ? "{vdd}" : 0 }')
# start_state: loop_ic.spice for the present vset and iload
start_state() {
  fill loop_vco_op.sp loop_vco_op.sp VSET="$vset" BITS="$vco_bits"
  run_spice loop_vco_op.sp
  fill loop_start_op.sp loop_start_op.sp VSET="$vset" ILOAD="$iload"
  run_spice loop_start_op.sp

  # The tanks and the nodes coupled to them settle to levels of their own while the oscillator
  # runs, through resistors far slower than a run, so they come from the last windows of the
  # preset's settled oscillator run nearest vset, as the oscillator bench starts its runs.
  osc_slow_nodes > osc_slow_nodes.txt
  osc_point=$(for point in $dual_vctrls; do echo "$point"; done | awk -v v="$vset" '
    { d = $1 - v; if (d < 0) d = -d; if (best == "" || d < err) { best = $1; err = d } } END { print best }')
  "$MEAS" mean "preset_v$osc_point.dat" \
    --signals "v(ap) v(an) v(xvco.bp) v(xvco.bn) $(awk '{ printf "%s ", $2 }' osc_slow_nodes.txt)" \
    --from "$(osc_settled_from "preset_v$osc_point")" > osc_start.txt ||
    { echo "loop: no settled oscillator levels from preset_v$osc_point.dat" >&2; exit 1; }

  # Every node of the whole loop: the oscillator's settled levels, then the block operating
  # points where a block holds the node, else the whole loop's; the tanks get a small in-phase
  # kick, which the nodes coupled to them follow. The nodes each deck presets itself are left out.
  awk -v kick=0.05 '
    function named(node) { sub(/^v\(/, "", node); sub(/\)$/, "", node); return node }
    FILENAME == ARGV[1] {
      tank = named($1)
      side["xaboc." named($2)] = (tank == "ap" || tank == "xvco.bp") ? 1 : (tank == "-" ? 0 : -1)
      next
    }
    FILENAME == ARGV[2] {
      if ($2 != "=" || $3 !~ /^-?[0-9.]+([eE][-+]?[0-9]+)?$/) { bad = 1; next }
      block["xaboc." named($1)] = $3
      settled++
      next
    }
    FNR == 1 { for (k = 1; k <= NF; k++) name[FILENAME, k] = $k; next }
    FNR == 2 && FILENAME == ARGV[3] {
      for (k = 2; k <= NF; k++) {
        node = name[FILENAME, k]
        if (node ~ /#|^@|^i\(/) continue
        if (node ~ /^x(vco|peak)\./ || node == "ib_vco" || node == "ib_pd") target = "xaboc." node
        else if (node == "ap" || node == "an") target = "xaboc." node
        else if (node ~ /^xdiv\./ || node == "qp" || node == "qn") target = "xaboc.xclk." node
        else continue
        if (!(target in block)) block[target] = $k
      }
      next
    }
    FNR == 2 && FILENAME == ARGV[4] {
      for (k = 2; k <= NF; k++) {
        node = name[FILENAME, k]
        if (node ~ /#|^@|^i\(/) continue
        if (node ~ /^xloop\./ || node == "vddclk") target = "xaboc." node
        else continue
        if (!(target in block)) block[target] = $k
      }
      next
    }
    FNR == 2 {
      side["xaboc.ap"] = 1; side["xaboc.xvco.bp"] = 1; side["xaboc.an"] = -1; side["xaboc.xvco.bn"] = -1
      for (k = 2; k <= NF; k++) {
        node = name[FILENAME, k]
        if (node ~ /#|^@|^i\(/ || node == "vctrl" || node == "preset" || node == "xaboc.xloop.xlpf.zero") continue
        if (node in block) { value = block[node] + side[node] * kick / 2; from_blocks++ }
        else value = $k
        printf ".ic v(%s)=%.6g\n", node, value
        count++
      }
    }
    END {
      if (bad || settled < 40 || count < 100 || from_blocks < 300) exit 1
      printf "start state: %d nodes, %d from the oscillator run and the block operating points\n", count, from_blocks > "/dev/stderr"
    }' osc_slow_nodes.txt osc_start.txt loop_vco_op.txt loop_start_op.txt loop_op.txt > loop_ic.spice ||
    { echo "loop: no start state from loop_op.txt, osc_start.txt and the block operating points" >&2; exit 1; }
}
iload=0.4e-3                             # first guess of the clock path's current on the rail
start_state
elapsed "start state from optran $OPTRAN and the block operating points"

# align NAME LEAD FB REF_AT: from a pre-run whose reference starts only at REF_AT, the source
# delay that puts the first ref edge LEAD seconds after the first fb edge from 14 ns before
# REF_AT, when the oscillator and dividers run, the pump's acquire half a nanosecond after that ref
# edge, and the release one reference cycle later. Until its first edge the reference is low,
# so every earlier fb edge has left the PFD with dn set; the first ref edge clears it, and the
# PFD pairs each later fb edge with the ref edge LEAD after it. The pre-run is identical to
# the run up to that first ref edge. The reference offset is set for the first ref edge after the release,
# two periods on, with the fb period of the pre-run from the same window on, so a slow drift
# of the fb delay in the pre-run is carried forward.
align() {
  "$MEAS" edges "$1.txt" --signal 'v(ref)' --level "$half" > "$1.ref.meas"
  "$MEAS" edges "$1.txt" --signal "$3" --level "$half" --from "$(calc "$4 - 14e-9")" \
    --to "$(calc "$4 + 2.5e-9")" > "$1.fb.meas"
  "$MEAS" edges "$1.txt" --signal "$3" --level "$half" --from "$(calc "$4 - 14e-9")" > "$1.fb_period.meas"
  buffer=$(calc "$(pick first_s "$1.ref.meas") - $4")
  fb_edge=$(pick first_s "$1.fb.meas")
  lead=$(awk -v l="$2" -v p="$(pick period_s "$1.fb_period.meas")" -v t="$REF_PERIOD" \
    'BEGIN { printf "%.6e", l + 2 * (p - t) }')
  echo "$(calc "$fb_edge + $lead - $buffer") $(calc "$fb_edge + $lead + 0.5e-9")" \
    "$(calc "$fb_edge + $lead + 0.5e-9 + $REF_PERIOD")"
}

# TRANSISTOR PRE-RUNS
# vctrl is preset again from each pre-run's own frequency, on the preset code's curve, and the
# rail's load current from its regulator, until the whole loop runs within PRESET_TOLERANCE of
# 4.0 GHz with the rail within RAIL_TOLERANCE from 18 to 38 ns
in_tolerance() { awk -v d="$1" -v tol="$2" 'BEGIN { exit !(d <= tol && d >= -tol) }'; }
f_pre=0
for try in $(seq 1 $PRESET_TRIES); do
  start_deck loop_pre $PRE_REF 1 1 $PRE_STOP
  "$MEAS" freq loop_pre.txt --signal 'v(xaboc.ap)' --minus 'v(xaboc.an)' --from 14e-9 > loop_pre.freq.meas
  f_pre=$(pick freq_hz loop_pre.freq.meas)
  rail_early=$(measure mean loop_pre.txt 'v(xaboc.vddclk)' --signals 'v(xaboc.vddclk)' --from 16e-9 --to 20e-9)
  rail_late=$(measure mean loop_pre.txt 'v(xaboc.vddclk)' --signals 'v(xaboc.vddclk)' --from 36e-9 --to 40e-9)
  rail_drift=$(calc "$rail_late - $rail_early")
  elapsed "pre-run $try at vctrl $vset V, rail load $iload A: $f_pre Hz, rail drift $rail_drift V"
  if in_tolerance "$(calc "$f_pre - $TARGET_HZ")" $PRESET_TOLERANCE && in_tolerance "$rail_drift" $RAIL_TOLERANCE; then
    break
  fi
  [ "$try" -lt $PRESET_TRIES ] || break
  # After the first pre-run the whole loop's curve is taken as the oscillator bench's, shifted by
  # the offset just read; after two, the secant through the last two pre-runs
  if [ -n "${last_vset:-}" ] && awk -v a="$vset" -v b="$last_vset" 'BEGIN { d = a - b; exit !(d > 1e-3 || d < -1e-3) }'; then
    next_vset=$(awk -v v="$vset" -v f="$f_pre" -v v0="$last_vset" -v f0="$last_f" -v t="$TARGET_HZ" '
      BEGIN { k = (f - f0) / (v - v0); if (k <= 0) exit 1; n = v + (t - f) / k
              if (n < 0.4 || n > 1.4) exit 1; printf "%.6f\n", n }') || next_vset=""
  else
    next_vset=""
  fi
  last_vset=$vset
  last_f=$f_pre
  if [ -n "$next_vset" ]; then
    vset=$next_vset
  else
    shifted=$(calc "$TARGET_HZ - ($f_pre - $(tuning "$vset" | cut -d' ' -f1))")
    vset=$(vctrl_for "$shifted") || {
      echo "loop: the whole loop runs at $f_pre Hz at vctrl $vset V, and no vctrl of code $code gives 4.0 GHz" >&2
      exit 1
    }
  fi
  # the load is the regulator's current less what charges the rail's decoupling, 300 pF on the
  # rail and 900 pF behind 63 ohm (damp), over the last 8 ns
  iload=$(awk -v i="$(measure mean loop_pre.txt i_rail --signals i_rail --from 32e-9 --to 40e-9)" \
    -v r0="$(measure mean loop_pre.txt 'v(xaboc.vddclk)' --signals 'v(xaboc.vddclk)' --from 32e-9 --to 33e-9)" \
    -v r1="$(measure mean loop_pre.txt 'v(xaboc.vddclk)' --signals 'v(xaboc.vddclk)' --from 39e-9 --to 40e-9)" \
    -v d0="$(measure mean loop_pre.txt 'v(xaboc.xloop.xreg.damp)' --signals 'v(xaboc.xloop.xreg.damp)' --from 32e-9 --to 33e-9)" \
    -v d1="$(measure mean loop_pre.txt 'v(xaboc.xloop.xreg.damp)' --signals 'v(xaboc.xloop.xreg.damp)' --from 39e-9 --to 40e-9)" \
    'BEGIN { printf "%.6g\n", i - 300e-12 * (r1 - r0) / 7e-9 - 900e-12 * (d1 - d0) / 7e-9 }')
  start_state
done
in_tolerance "$(calc "$f_pre - $TARGET_HZ")" $PRESET_TOLERANCE && in_tolerance "$rail_drift" $RAIL_TOLERANCE || {
  echo "loop: after $PRESET_TRIES presets the pre-run is at $f_pre Hz with $rail_drift V of rail drift" >&2
  exit 1
}
# SETTLING RUN, BEHAVIOURAL OSCILLATOR
# The stand-in runs at 4.0 GHz at the whole loop's preset vctrl, so the pump works at the same
# vctrl as in the transistor run, and its static error at the end is where that run locks
if [ "$FORM_RUNS" = two_run ]; then
  settling_deck settle_pre 38e-9 1 1 48e-9
  run_spice settle_pre.sp
  set -- $(align settle_pre "$PHASE_STEP" 'v(fb)' 38e-9)
  [ $# -eq 3 ] || { echo "loop: no alignment from the settling pre-run" >&2; exit 1; }
  settle_release=$3
  settling_deck settle "$1" "$2" "$3" "$(calc "$settle_release + $SETTLE_TIME")"
  run_spice settle.sp
  "$MEAS" phase settle.txt --ref 'v(ref)' --fb 'v(fb)' --level "$half" --cycles 10 \
    --from "$settle_release" --series settle.series > settle.meas
  lock_pp=$(pick lock_pp_ps settle.meas)
  start_ps=$(pick phase_first_ps settle.meas)
  lock_ps=$(awk 'NR > 1 { e[++n] = $2 } END { if (n < 20) exit 1; for (k = n - 9; k <= n; k++) s += e[k]; printf "%.4f\n", s / 10 }' settle.series) ||
    { echo "loop: settle.series is too short" >&2; exit 1; }
  elapsed "settling run done, locks at $lock_ps ps"
  series=settle.series
  release_for_model=$settle_release
else
  lock_ps=0
fi

start_error=$(calc "$lock_ps * 1e-12 - $START_OFFSET")
if [ "$FORM_RUNS" = whole ]; then
  start_error=-$PHASE_STEP
  run_time=$SETTLE_TIME
else
  run_time=$(calc "11.5 * $REF_PERIOD")
fi
set -- $(align loop_pre "$(calc "-1 * $start_error")" 'v(xaboc.fb)' $PRE_REF)
[ $# -eq 3 ] || { echo "loop: no alignment from the transistor pre-run" >&2; exit 1; }
loop_release=$3
loop_stop=$(calc "$loop_release + $run_time")

# TRANSISTOR RUN
start_deck loop "$1" "$2" "$3" "$loop_stop"
elapsed "transistor run done"

"$MEAS" lock loop.txt --ref 'v(ref)' --fb 'v(xaboc.fb)' --level "$half" --osc 'v(xaboc.ap)' \
  --osc-minus 'v(xaboc.an)' --cycles 10 --ratio 32 > loop.meas
"$MEAS" phase loop.txt --ref 'v(ref)' --fb 'v(xaboc.fb)' --level "$half" --cycles 10 \
  --from "$loop_release" --series loop.series > loop_phase.meas
last_ten=$(calc "$loop_stop - 10 * $REF_PERIOD")
"$MEAS" power loop.txt --voltage 'v(vdd)' --current 'i(vdd)' --from "$last_ten" > power.meas
first_ps=$(pick phase_first_ps loop_phase.meas)

# CORRECTION
# The pump's net charge over the first two reference cycles after the release, at its switch
# channels. The run starts with fb ahead of its lock position, so the charge must lower vctrl.
correction_q=$(calc "$(measure mean loop.txt i_pump --signals i_pump --from "$loop_release" \
  --to "$(calc "$loop_release + 2 * $REF_PERIOD")") * 2 * $REF_PERIOD")
correction_ok=$(awk -v q="$correction_q" -v e="$first_ps" -v lock="$lock_ps" 'BEGIN { print ((e - lock) * q > 0) ? 1 : 0 }')

if [ "$FORM_RUNS" = whole ]; then
  lock_pp=$(pick lock_pp_ps loop.meas)
  start_ps=$first_ps
  series=loop.series
  release_for_model=$loop_release
fi

# MODEL AGAINST THE SETTLING RUN
# The model's phase step from this bench's own table, at the preset code and trim, against the
# settling run over the same ref edges from the release
"$ROOT/build/bin/aboc_model" --step "$TABLE" --code "$code" --trim "$trim" --isel $ISEL \
  --step-s $PHASE_STEP --run-s "$SETTLE_TIME" --trajectory model_step.txt > model_step.fig || {
  echo "aboc_model failed on $SIGNOFF_DIR/$TABLE" >&2
  exit 1
}
"$MEAS" agree "$series" --model model_step.txt --step "-$PHASE_STEP" \
  --from "$release_for_model" --min-points 250 > agree.meas
cat model_step.fig agree.meas >&2

# FIGURES
figure code "$code"
figure trim "$trim"
figure vset_v "$vset"
figure kvco_mhz_v "$(calc "$kvco / 1e6")"
figure cvco_pf "$(calc "$cvco * 1e12")"
figure preset_charge_fc "$(calc "$preset_charge * 1e15")"
figure start_error_ps "$start_ps"
figure lock_pp_ps "$lock_pp"
figure lock_static_ps "$lock_ps"
figure pre_run_err_mhz "$(calc "($f_pre - $TARGET_HZ) / 1e6")"
figure transistor_start_ps "$first_ps"
figure transistor_pp_ps "$(pick lock_pp_ps loop.meas)"
figure count_err "$(pick count_err loop.meas)"
figure cycle_count_err "$(pick cycle_count_err loop.meas)"
figure correction_fc "$(calc "$correction_q * 1e15")"
figure correction_ok "$correction_ok"
figure power_mw "$(calc "$(pick power_w power.meas) * 1e3")"
figure model_err_pct "$(pick model_err_pct agree.meas)"
figure settle_overshoot_pct "$(pick transistor_overshoot_pct agree.meas)"
figure settle_zero_cross_us "$(pick transistor_zero_cross_us agree.meas)"
figure model_overshoot_pct "$(pick model_overshoot_pct agree.meas)"
figure model_zero_cross_us "$(pick model_zero_cross_us agree.meas)"
elapsed "done, $FORM_RUNS form"
