# Sourced by benches/model.sh in its loop form, once the phase-step table is written. It uses the
# preset (code, trim, dual_vctrls, dual_freqs) and the table of the characterisation above.

FORM_RUNS=${LOOP_FORM:-two_run}        # two_run, or whole for the full transistor settling run
REF_PERIOD=8e-9                         # as in loop_drive.sp
PHASE_STEP=1e-9                         # initial phase error, fb ahead of ref
SETTLE_TIME=2.2e-6                      # release to end of the settling run
SETTLE_LIMIT=8.8e-6
SETTLE_WINDOW=10                        # reference cycles a window
SETTLE_AGREE=1                          # ps between the last two windows, a tenth of the lock rule
START_LEAD=20e-12                       # twice the lock rule
PRESET_TOLERANCE=1e6                    # pre-run frequency against 4.0 GHz
FREQ_AGREE=0.5e6                        # the pre-run's two windows, as the oscillator rule
PRESET_TRIES=4
RAIL_RATE=2.5e5                         # rail drift in a pre-run, 5 mV over 20 ns
PRE_WINDOW=6e-9
PRE_STOP=44e-9                          # a pre-run: two windows after 32 ns of start; in the loop
                                        # bench runs of 2026-12-23 no 20 or 32 ns pre-run agreed
PRE_STOP_LIMIT=68e-9
PRE_REF_BEFORE=2e-9                     # the pre-run's first ref edge, before its stop
NEVER=1e-6                              # acquire and release of a pre-run, after its stop
ISEL=2                                  # the bench's pump setting, isel 10
started=$(date +%s)
settling_pid=""

pick() {
  local value
  value=$(awk -v name="$1" '$1 == name { print $3 }' "$2")
  [ -n "$value" ] || { echo "loop: no $1 in $2" >&2; exit 1; }
  echo "$value"
}

# cpu_total: sets cpu to the CPU time of the bench so far, with every child it has waited for.
# times runs in this shell, because in a command substitution it would read the subshell's own.
cpu_total() {
  times > cpu_times.txt
  cpu=$(awk '{ for (k = 1; k <= NF; k++) { split($k, part, "m"); sub(/s$/, "", part[2])
               total += part[1] * 60 + part[2] } } END { printf "%.1f", total }' cpu_times.txt)
}
elapsed() {
  cpu_total
  echo "loop $SIGNOFF_CORNER: $1 after $(( $(date +%s) - started )) s, cpu $cpu s" >&2
}
cpu_total
cpu_characterised=$cpu

# A settling run still going when the bench stops is stopped with it
stop_settling() {
  local status=$?
  if [ -n "$settling_pid" ] && kill -0 "$settling_pid" 2> /dev/null; then
    pkill -P "$settling_pid" 2> /dev/null || true
    kill "$settling_pid" 2> /dev/null || true
    wait "$settling_pid" 2> /dev/null || true
  fi
  return $status
}
trap 'stop_settling; bench_times' EXIT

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

# series_mean FILE FROM COUNT: mean error of COUNT points of a phase series, from its FROM-th
# point from the end (1 is the last), or fails when it is too short
series_mean() {
  awk -v back="$2" -v count="$3" 'NR > 1 { e[++n] = $2 }
    END { if (n < back + count - 1) exit 1
          for (k = n - back - count + 2; k <= n - back + 1; k++) s += e[k]; printf "%.4f\n", s / count }' "$1"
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
# What the gate leaves on vctrl when it opens, read on the filter and the oscillator's load
# alone and printed beside the pump's charge
fill loop_preset.sp loop_preset.sp VSET="$vset" \
  CORES_SIDE="$(awk -v c="$cvco" 'BEGIN { printf "%.3f", sqrt(c / 2e-15) }')"
run_spice loop_preset.sp
preset_charge=$(awk -v c2="$filter_c2" -v cv="$cvco" '
  $1 == "vctrl_after" { after = $3 } $1 == "vctrl_before" { before = $3 }
  END { if (after == "" || before == "") exit 1; printf "%.6g\n", (after - before) * (c2 + cv) }' \
  loop_preset.log) || { echo "loop: no vctrl reading in loop_preset.log" >&2; exit 1; }

# TRANSISTOR DECK
# transistor NAME REF_DELAY PUMP_AT RELEASE STOP: a run of the whole loop from the start state
transistor() {
  fill loop_transistor.sp "$1.sp" BENCHES="$ROOT/benches" OUT="$1" REF_DELAY="$2" PUMP_AT="$3" \
    RELEASE="$4" STOP="$5" VSET="$vset" TRIM_BITS="$trim_bits" CODE_BITS="$code_bits"
  run_spice "$1.sp"
}

# START STATE
# The whole loop's operating point from optran, with the step and length tried in turn. The
# state of the blocks that have one replaces it below.
OPTRAN=
for setting in "0 0 0 1n 200n 0" "0 0 0 20n 4u 0" "0 0 0 100n 10u 0"; do
  fill loop_op.sp loop_op.sp BENCHES="$ROOT/benches" REF_DELAY=38e-9 VSET="$vset" \
    TRIM_BITS="$trim_bits" CODE_BITS="$code_bits" OPTRAN="$setting"
  if ngspice -b loop_op.sp > loop_op.log 2>&1 && [ -s loop_op.txt ] &&
     ! grep -qiE 'timestep too small|^error' loop_op.log; then
    OPTRAN=$setting
    break
  fi
  echo "loop $SIGNOFF_CORNER: operating point failed with optran $setting" >&2
done
[ -n "$OPTRAN" ] || { echo "loop: no operating point for the transistor run" >&2; exit 1; }
# Block operating points: the oscillator with its bias, divider and detector at the preset
# (Newton from the preset run's settled slow nodes), and the loop core with the clock path's mean
# current on the rail. That current is read from each pre-run's regulator and carried to the next.
vco_bits=$(awk -v t="$trim" -v c="$code" 'BEGIN {
  for (b = 4; b >= 0; b--) printf "vt%d t%d 0 %s\\n", b, b, (int(t / 2 ^ b) % 2) ? "{vdd}" : 0
  for (b = 5; b >= 0; b--) printf "vc%d c%d 0 %s\\n", b, b, (int(c / 2 ^ b) % 2) ? "{vdd}" : 0 }')
# start_state: loop_ic.spice for the present vset and iload
start_state() {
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

  # The oscillator's operating point starts Newton from those levels of the slow nodes (taps,
  # slices, tail and servo nodes, bank switches), one .nodeset line each
  awk 'FILENAME == ARGV[1] { slow[$2] = 1; next }
    $2 == "=" && ($1 in slow) { printf ".nodeset %s=%s\n", $1, $3; n++ }
    END { if (n < 40) exit 1 }' osc_slow_nodes.txt osc_start.txt > loop_vco_nodesets.spice ||
    { echo "loop: too few settled slow nodes in osc_start.txt for the oscillator's operating point" >&2; exit 1; }
  fill loop_vco_op.sp loop_vco_op.sp VSET="$vset" BITS="$vco_bits" NODESETS=loop_vco_nodesets.spice
  run_spice loop_vco_op.sp
  fill loop_start_op.sp loop_start_op.sp VSET="$vset" ILOAD="$iload"
  run_spice loop_start_op.sp

  # Every node of the whole loop: the oscillator's settled levels, then the block operating
  # points where a block holds the node, else the whole loop's; the tanks get a small in-phase
  # kick, which the nodes coupled to them follow. The nodes each deck presets itself are left
  # out, and so are ngspice's own nodes inside charge-defined capacitors (the kit varactor's
  # cg_int1), which KLU's matrix does not hold.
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
        if (node ~ /#|^@|^i\(|_int[0-9]+$/ || node == "vctrl" || node == "preset" || node == "xaboc.xloop.xlpf.zero") continue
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
iload=1.9e-3                             # first guess of the clock path's current on the rail at 4 GHz
start_state
elapsed "start state from optran $OPTRAN and the block operating points"
cpu_start_state=$cpu

# align NAME LEAD FB REF_AT PERIOD: from a pre-run whose reference starts only at REF_AT, the
# source delay that puts the first ref edge LEAD seconds after the second fb edge of the run, the
# pump's acquire half a nanosecond after that ref edge, and the release one reference cycle
# later. The first fb edge is the dividers' start and lies off their later edges (by 190 ps at
# ss_hot). Until its first edge the reference is low, so every earlier fb edge has left the PFD
# with dn set; the first ref edge clears it, and the PFD pairs each later fb edge with the ref
# edge LEAD after it. That ref edge must come before REF_AT, so the pre-run is identical to the
# run up to it. The reference offset is set for the first ref edge after the release, two
# periods on, with the pre-run's mean fb PERIOD. A single fb interval will not do, because the
# whole loop's fb edges alternate by about 10 ps from one cycle to the next.
align() {
  local first
  "$MEAS" crossings "$1.txt" --signal 'v(ref)' --level "$half" --list "$1.ref.list" > /dev/null
  "$MEAS" crossings "$1.txt" --signal "$3" --level "$half" --list "$1.fb.list" > /dev/null
  buffer=$(calc "$(head -1 "$1.ref.list") - $4")
  fb_edge=$(sed -n 2p "$1.fb.list")
  [ -n "$fb_edge" ] || { echo "loop: $1 has fewer than two fb edges" >&2; exit 1; }
  lead=$(awk -v l="$2" -v p="$5" -v t="$REF_PERIOD" 'BEGIN { printf "%.6e", l + 2 * (p - t) }')
  first=$(calc "$fb_edge + $lead")
  awk -v f="$first" -v r="$(head -1 "$1.ref.list")" 'BEGIN { exit !(f < r) }' || {
    echo "loop: the first ref edge would come at $first s, after the pre-run's own" >&2
    exit 1
  }
  echo "$(calc "$first - $buffer") $(calc "$first + 0.5e-9") $(calc "$first + 0.5e-9 + $REF_PERIOD")"
}

# TRANSISTOR PRE-RUNS
# The whole loop with vctrl held and the pump parked. Its frequency over two windows at the end
# must agree within FREQ_AGREE, or the pre-run is made longer, and vctrl is preset again from
# each pre-run's own frequency, on the preset code's curve, with the rail's load current from
# its regulator, until the last window is within PRESET_TOLERANCE of 4.0 GHz and the rail
# drifts by less than RAIL_RATE
in_tolerance() { awk -v d="$1" -v tol="$2" 'BEGIN { exit !(d <= tol && d >= -tol) }'; }
window_freq() {
  measure freq loop_pre.txt freq_hz --signal 'v(xaboc.ap)' --minus 'v(xaboc.an)' --from "$1" --to "$2"
}
f_pre=0
try=0
while :; do
  try=$((try + 1))
  pre_ref=$(calc "$PRE_STOP - $PRE_REF_BEFORE")
  transistor loop_pre "$pre_ref" "$NEVER" "$NEVER" "$PRE_STOP"
  middle=$(calc "$PRE_STOP - $PRE_WINDOW")
  early=$(calc "$PRE_STOP - 2 * $PRE_WINDOW")
  f_early=$(window_freq "$early" "$middle")
  f_pre=$(window_freq "$middle" "$PRE_STOP")
  rail_early=$(measure mean loop_pre.txt 'v(xaboc.vddclk)' --signals 'v(xaboc.vddclk)' --from "$early" --to "$(calc "$early + 1e-9")")
  rail_late=$(measure mean loop_pre.txt 'v(xaboc.vddclk)' --signals 'v(xaboc.vddclk)' --from "$(calc "$PRE_STOP - 1e-9")" --to "$PRE_STOP")
  rail_drift=$(calc "$rail_late - $rail_early")
  elapsed "pre-run $try at vctrl $vset V, rail load $iload A: $f_early then $f_pre Hz, rail drift $rail_drift V"
  if ! in_tolerance "$(calc "$f_pre - $f_early")" $FREQ_AGREE; then
    PRE_STOP=$(calc "$PRE_STOP + 2 * $PRE_WINDOW")
    if awk -v s="$PRE_STOP" -v l="$PRE_STOP_LIMIT" 'BEGIN { exit !(s > l) }'; then
      echo "loop: the whole loop's oscillator has not settled within $PRE_STOP_LIMIT s of its start" >&2
      exit 1
    fi
    echo "loop $SIGNOFF_CORNER: the pre-run's windows differ by more than $FREQ_AGREE Hz, so it runs to $PRE_STOP s" >&2
    continue
  fi
  if in_tolerance "$(calc "$f_pre - $TARGET_HZ")" $PRESET_TOLERANCE &&
     in_tolerance "$rail_drift" "$(calc "$RAIL_RATE * ($PRE_STOP - 1e-9 - $early)")"; then
    break
  fi
  [ "$try" -lt $PRESET_TRIES ] || {
    echo "loop: after $PRESET_TRIES presets the pre-run is at $f_pre Hz with $rail_drift V of rail drift" >&2
    exit 1
  }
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
  # The load is the regulator's current beyond its bleeder, less what charges the rail's
  # decoupling (200 pF on the rail and 1.8 nF behind 150 ohm at damp), over the last 8 ns
  load_from=$(calc "$PRE_STOP - 8e-9")
  load_at() { measure mean loop_pre.txt "$1" --signals "$1" --from "$2" --to "$(calc "$2 + 1e-9")"; }
  iload=$(awk -v i="$(measure mean loop_pre.txt i_rail --signals i_rail --from "$load_from" --to "$PRE_STOP")" \
    -v r0="$(load_at 'v(xaboc.vddclk)' "$load_from")" -v r1="$(load_at 'v(xaboc.vddclk)' "$(calc "$PRE_STOP - 1e-9")")" \
    -v d0="$(load_at 'v(xaboc.xloop.xreg.damp)' "$load_from")" -v d1="$(load_at 'v(xaboc.xloop.xreg.damp)' "$(calc "$PRE_STOP - 1e-9")")" \
    'BEGIN { printf "%.6g\n", i - 200e-12 * (r1 - r0) / 7e-9 - 1.8e-9 * (d1 - d0) / 7e-9 }')
  start_state
done
pre_ref=$(calc "$PRE_STOP - $PRE_REF_BEFORE")

# The whole loop's own 125 MHz edge, 20 to 80% of the rail, which the stand-in copies
rail=$(measure mean loop_pre.txt 'v(xaboc.vddclk)' --signals 'v(xaboc.vddclk)' --from "$early" --to "$PRE_STOP")
fb_rise=$(measure transition loop_pre.txt transition_s --signal 'v(xaboc.xclk.clk125m)' \
  --low "$(calc "0.2 * $rail")" --high "$(calc "0.8 * $rail")" --from "$early")
cpu_total
cpu_pre_runs=$cpu

# MODEL
# The model's phase step from this bench's own table, at the preset code and trim. Its static
# error places the transistor run before the settling run has ended.
model_step() {
  "$ROOT/build/bin/aboc_model" --step "$TABLE" --code "$code" --trim "$trim" --isel $ISEL \
    --step-s $PHASE_STEP --run-s "$1" --trajectory model_step.txt > model_step.fig || {
    echo "aboc_model failed on $SIGNOFF_DIR/$TABLE" >&2
    exit 1
  }
}
model_step "$SETTLE_TIME"
lock_model=$(awk '{ e[++n] = $2 } END { if (n < 10) exit 1; for (k = n - 9; k <= n; k++) s += e[k]; printf "%.4f\n", s / 10 * 1e12 }' model_step.txt) ||
  { echo "loop: model_step.txt is too short" >&2; exit 1; }

# SETTLING RUN
# The stand-in runs at 4.0 GHz at the whole loop's preset vctrl, so the pump works where it works
# in the transistor run, with the whole loop's own fb edge and rail load. It runs until its last
# two windows of SETTLE_WINDOW reference cycles agree within SETTLE_AGREE ps, twice as long each
# time it has not, and writes settling.result.
settle_deck() {
  fill loop_settle.sp "$1.sp" BENCHES="$ROOT/benches" OUT="$1" REF_DELAY="$2" PUMP_AT="$3" \
    RELEASE="$4" STOP="$5" VSET="$vset" TARGET_HZ="$TARGET_HZ" KVCO="$kvco" RISE="$fb_rise" \
    CLOAD="$cvco" ILOAD="$iload"
  run_spice "$1.sp"
}
settling_run() {
  local run_time=$SETTLE_TIME stop
  trap - EXIT
  settle_deck settle_pre "$pre_ref" "$NEVER" "$NEVER" "$PRE_STOP"
  set -- $(align settle_pre "$PHASE_STEP" 'v(fb)' "$pre_ref" "$(calc "$RATIO / $TARGET_HZ")")
  [ $# -eq 3 ] || { echo "loop: no alignment from the settling pre-run" >&2; exit 1; }
  while :; do
    stop=$(calc "$3 + $run_time")
    settle_deck settle "$1" "$2" "$3" "$stop"
    "$MEAS" phase settle.txt --ref 'v(ref)' --fb 'v(fb)' --level "$half" --cycles 10 \
      --from "$3" --series settle.series > settle.meas
    last=$(series_mean settle.series 1 $SETTLE_WINDOW) &&
      before=$(series_mean settle.series $((SETTLE_WINDOW + 1)) $SETTLE_WINDOW) ||
      { echo "loop: settle.series is too short" >&2; exit 1; }
    in_tolerance "$(calc "$last - $before")" $SETTLE_AGREE && break
    run_time=$(calc "2 * $run_time")
    if awk -v t="$run_time" -v l="$SETTLE_LIMIT" 'BEGIN { exit !(t > l) }'; then
      echo "loop: the settling run has not settled within $SETTLE_LIMIT s: its last windows read $before and $last ps" >&2
      exit 1
    fi
    echo "loop $SIGNOFF_CORNER: the settling run's last windows read $before and $last ps, so it runs for $run_time s" >&2
  done
  printf 'release = %s\nrun_time = %s\nlock_ps = %s\nwindow_before_ps = %s\n' "$3" "$run_time" "$last" "$before" > settling.result
}

# TRANSISTOR RUN
# transistor_run START_ERROR RUN_TIME: the whole loop from the last pre-run's state, the reference
# set so that the first error after the release is START_ERROR
transistor_run() {
  set -- $(align loop_pre "$(calc "-1 * $1")" 'v(xaboc.fb)' "$pre_ref" "$(calc "$RATIO / $f_pre")") "$2"
  [ $# -eq 4 ] || { echo "loop: no alignment from the transistor pre-run" >&2; exit 1; }
  loop_release=$3
  loop_stop=$(calc "$loop_release + $4")
  transistor loop "$1" "$2" "$3" "$loop_stop"
  "$MEAS" phase loop.txt --ref 'v(ref)' --fb 'v(xaboc.fb)' --level "$half" --cycles 10 \
    --from "$loop_release" --series loop.series > loop_phase.meas
  first_ps=$(pick phase_first_ps loop_phase.meas)

  # The whole loop's own lock position, from the pump's net charge in the ten cycles after the
  # release, each read over the reference period centred on its ref edge: the error at which
  # Icp times the error less the charge is zero
  icp=$(awk -v k=$((ISEL + 2)) '$1 == "icp_up_a" { up = $k } $1 == "icp_dn_a" { dn = $k }
    END { if (up == "" || dn == "") exit 1; printf "%.6e\n", (up + dn) / 2 }' "$TABLE") ||
    { echo "loop: no pump current in $TABLE" >&2; exit 1; }
  lock_whole=$(awk 'NR > 1 && n < 10 { print $1, $2; n++ }' loop.series | while read -r edge error; do
      charge=$(calc "$(measure mean loop.txt i_pump --signals i_pump --from "$(calc "$edge - $REF_PERIOD / 2")" \
        --to "$(calc "$edge + $REF_PERIOD / 2")") * $REF_PERIOD")
      echo "$error $charge"
    done | awk -v icp="$icp" '{ s += $1 - $2 / icp * 1e12; n++ }
      END { if (n < 10) exit 1; printf "%.4f\n", s / n }') ||
    { echo "loop: fewer than ten reference cycles after the release in loop.series" >&2; exit 1; }

  # CORRECTION
  # The pump's net charge over the first two reference cycles after the release, at its switch
  # channels
  correction_q=$(calc "$(measure mean loop.txt i_pump --signals i_pump --from "$loop_release" \
    --to "$(calc "$loop_release + 2 * $REF_PERIOD")") * 2 * $REF_PERIOD")
}

if [ "$FORM_RUNS" = two_run ]; then
  settling_run > settling.log 2>&1 &
  settling_pid=$!

  # The run starts START_LEAD ahead of the model's lock position
  start_target=$(calc "$lock_model * 1e-12 - $START_LEAD")
  transistor_run "$start_target" "$(calc "11.5 * $REF_PERIOD")"
  elapsed "transistor run done, started at $first_ps ps"
  cpu_transistor=$cpu

  wait "$settling_pid" || {
    settling_pid=""
    cat settling.log >&2
    echo "loop: the settling run failed" >&2
    exit 1
  }
  settling_pid=""
  cat settling.log >&2
  lock_ps=$(pick lock_ps settling.result)
  settle_release=$(pick release settling.result)
  settle_time=$(pick run_time settling.result)
  lock_pp=$(pick lock_pp_ps settle.meas)
  start_ps=$(pick phase_first_ps settle.meas)
  series=settle.series
  release_for_model=$settle_release
  elapsed "settling run done, locks at $lock_ps ps"
  cpu_settling=$(calc "$cpu - $cpu_transistor")

  # START RULE
  # The run must start ahead of the settling run's lock position by more than the two lock
  # positions differ, or the sign of its first charge says nothing. When it has not, it runs
  # again from the settling run's lock position, twice their difference or START_LEAD ahead,
  # whichever is more.
  lock_gap=$(awk -v a="$lock_ps" -v b="$lock_whole" 'BEGIN { d = a - b; printf "%.4f\n", d < 0 ? -d : d }')
  start_lead=$(calc "$lock_ps - $first_ps")
  if ! awk -v l="$start_lead" -v g="$lock_gap" 'BEGIN { exit !(l > g) }'; then
    echo "loop $SIGNOFF_CORNER: the run started $start_lead ps ahead of the settling run's lock position, and the lock positions differ by $lock_gap ps, so it runs again" >&2
    transistor_run "$(awk -v l="$lock_ps" -v g="$lock_gap" -v m="$START_LEAD" \
      'BEGIN { d = 2 * g * 1e-12; if (d < m) d = m; printf "%.6e", l * 1e-12 - d }')" "$(calc "11.5 * $REF_PERIOD")"
    lock_gap=$(awk -v a="$lock_ps" -v b="$lock_whole" 'BEGIN { d = a - b; printf "%.4f\n", d < 0 ? -d : d }')
    start_lead=$(calc "$lock_ps - $first_ps")
    elapsed "transistor run again, started at $first_ps ps"
  fi
else
  # The whole loop from the 1 ns error, as long as the settling run
  transistor_run "-$PHASE_STEP" "$SETTLE_TIME"
  lock_ps=$(series_mean loop.series 1 $SETTLE_WINDOW) &&
    before=$(series_mean loop.series $((SETTLE_WINDOW + 1)) $SETTLE_WINDOW) ||
    { echo "loop: loop.series is too short" >&2; exit 1; }
  in_tolerance "$(calc "$lock_ps - $before")" $SETTLE_AGREE || {
    echo "loop: the whole loop has not settled: its last windows read $before and $lock_ps ps" >&2
    exit 1
  }
  settle_time=$SETTLE_TIME
  lock_pp=$(pick lock_pp_ps loop_phase.meas)
  start_ps=$first_ps
  series=loop.series
  release_for_model=$loop_release
  lock_whole=$lock_ps
  lock_gap=0
  start_lead=$(calc "$lock_ps - $first_ps")
  elapsed "whole settling run done, locks at $lock_ps ps"
fi
cpu_total
cpu_runs=$cpu

"$MEAS" lock loop.txt --ref 'v(ref)' --fb 'v(xaboc.fb)' --level "$half" --osc 'v(xaboc.ap)' \
  --osc-minus 'v(xaboc.an)' --cycles 10 --ratio 32 > loop.meas
"$MEAS" power loop.txt --voltage 'v(vdd)' --current 'i(vdd)' --from "$(calc "$loop_stop - 10 * $REF_PERIOD")" > power.meas

# The charge must lower vctrl when the run starts with fb ahead of the lock position, and the
# start must lie outside the lock positions' difference for its sign to count
correction_ok=$(awk -v q="$correction_q" -v e="$first_ps" -v lock="$lock_ps" -v l="$start_lead" -v g="$lock_gap" \
  'BEGIN { print ((e - lock) * q > 0 && l > g) ? 1 : 0 }')

# MODEL AGAINST THE SETTLING RUN
# Over the same ref edges from the release
[ "$settle_time" = "$SETTLE_TIME" ] || model_step "$settle_time"
"$MEAS" agree "$series" --model model_step.txt --step "-$PHASE_STEP" \
  --from "$release_for_model" --min-points 250 > agree.meas
sed 's/^/model step: /' model_step.fig agree.meas >&2

# FIGURES
figure code "$code"
figure trim "$trim"
figure vset_v "$vset"
figure kvco_mhz_v "$(calc "$kvco / 1e6")"
figure cvco_pf "$(calc "$cvco * 1e12")"
figure fb_rise_ps "$(calc "$fb_rise * 1e12")"
figure preset_charge_fc "$(calc "$preset_charge * 1e15")"
figure start_error_ps "$start_ps"
figure lock_pp_ps "$lock_pp"
figure lock_static_ps "$lock_ps"
figure lock_whole_ps "$lock_whole"
figure lock_model_ps "$lock_model"
figure lock_gap_ps "$lock_gap"
figure pre_run_err_mhz "$(calc "($f_pre - $TARGET_HZ) / 1e6")"
figure transistor_start_ps "$first_ps"
figure start_lead_ps "$start_lead"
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
echo "loop $SIGNOFF_CORNER: cpu by stage: characterisation $cpu_characterised s," \
  "preset and start state $(calc "$cpu_start_state - $cpu_characterised") s," \
  "pre-runs $(calc "$cpu_pre_runs - $cpu_start_state") s," \
  "transistor run $(calc "${cpu_transistor:-$cpu_runs} - $cpu_pre_runs") s," \
  "settling run ${cpu_settling:-0} s, $FORM_RUNS form; budget 600 s" >&2
elapsed "done, $FORM_RUNS form"
