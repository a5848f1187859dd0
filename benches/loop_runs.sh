# Sourced by benches/model.sh in its loop form, once the phase-step table is written. It uses the
# preset (code, trim, dual_vctrls, dual_freqs) and the table of the characterisation above.

FORM_RUNS=${LOOP_FORM:-two_run}        # two_run, or whole for the full transistor settling run
REF_PERIOD=8e-9                         # as in loop_drive.sp
PHASE_STEP=1e-9                         # initial phase error, fb ahead of ref
SETTLE_MIN=2.2e-6                       # release to the settling run's first check, 275 edges
SETTLE_LIMIT=8.8e-6
SETTLE_WINDOW=10                        # reference cycles a window
SETTLE_AGREE=1                          # ps between the last two windows, a tenth of the lock rule
MODEL_TIME=2.2e-6                       # the model's phase step, long enough for its static error
AGREE_POINTS=250                        # ref edges the model comparison needs, SETTLE_MIN's less 25
START_LEAD=20e-12                       # twice the lock rule
PRESET_TOLERANCE=1e6                    # hold frequency against 4.0 GHz
FREQ_AGREE=0.5e6                        # the hold's two windows, as the oscillator rule
START_TRIES=2                           # the run, and once more from its own frequency
RAIL_RATE=2.5e5                         # rail drift in a hold, 5 mV over 20 ns
HOLD_WINDOW=6e-9
HOLD_FIRST=14e-9                        # past the dividers' second edge at every corner
HOLD_LIMIT=68e-9
SETTLE_HOLD=10e-9                       # the settling run's stop, past its stand-in's first edge
FB_REGULAR=6e-9                         # fb edges from here on lie on the dividers' period
BUFFER_GUESS=0.1e-9                     # reference source to the PFD pin, until measured
OSC_RUN_STOP=8e-9                       # oscillator run in the loop's vctrl network, doubled
OSC_RUN_LIMIT=32e-9                     # while it has not settled
ISEL=2                                  # the bench's pump setting, isel 10
started=$(date +%s)
settling_pid=""
whole_pid=""

pick() {
  local value
  value=$(awk -v name="$1" '$1 == name { print $3 }' "$2")
  [ -n "$value" ] || { echo "loop: no $1 in $2" >&2; exit 1; }
  echo "$value"
}

elapsed() {
  cpu_now
  echo "loop $SIGNOFF_CORNER: $1 after $(( $(date +%s) - started )) s, cpu $cpu s so far" >&2
}

# kill_tree PID: the process and everything it started, deepest first
kill_tree() {
  local child
  for child in $(pgrep -P "$1" 2> /dev/null); do kill_tree "$child"; done
  kill "$1" 2> /dev/null || true
}

# Runs still going when the bench stops are stopped with it, together with their pause scripts
stop_runs() {
  local status=$? pid
  for pid in $settling_pid $whole_pid; do
    if kill -0 "$pid" 2> /dev/null; then
      kill_tree "$pid"
      wait "$pid" 2> /dev/null || true
    fi
  done
  return $status
}
trap 'set +e; stop_runs; bench_times' EXIT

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

in_tolerance() { awk -v d="$1" -v tol="$2" 'BEGIN { exit !(d <= tol && d >= -tol) }'; }

# PAUSED RUNS
# The loop runs stop where the bench asks. At each stop the deck writes its vectors so far, tells
# the bench on NAME.to_bench and waits on NAME.to_spice for the bench's next commands: sources
# altered and the next stop, or quit. paused_start runs NAME.sp in the background.
paused_start() {
  local name=$1
  rm -f "$name.to_bench" "$name.to_spice" "$name.resume"
  mkfifo "$name.to_bench" "$name.to_spice"
  printf 'echo paused > %s.to_bench\ncat %s.to_spice > %s.resume\n' "$name" "$name" "$name" > "$name.pause"
  { status=0; ngspice -b "$name.sp" > "$name.log" 2>&1 || status=$?; echo "exit $status" > "$name.to_bench"; } &
  paused_pid=$!
  paused_count=0
}

# paused_wait NAME: returns at the run's next stop; a run that ends without one stops the bench
paused_wait() {
  local line=""
  read -r line < "$1.to_bench" || true
  if [ "$line" != paused ]; then
    wait "$paused_pid" || true
    echo "ngspice stopped on $1.sp before the bench ended it ($line), see $SIGNOFF_DIR/$1.log" >&2
    tail -20 "$1.log" >&2
    exit 1
  fi
  paused_count=$((paused_count + 1))
}

# paused_send NAME COMMAND...: the commands the run takes up at its stop
paused_send() {
  local name=$1
  shift
  { echo '*ng_script'; echo .control; printf '%s\n' "$@"; echo .endc; } > "$name.to_spice"
}

# paused_end NAME: ends the run at its stop and checks its log. Only the lines of the stops the
# bench asked for are taken out before the check, which stops on any other "simulation
# interrupted". At the first stop ngspice may print the message it kept from the operating
# point, "Too many iterations without convergence" where Newton gave way to gmin stepping, in
# place of "pause requested".
paused_end() {
  local name=$1 line
  paused_send "$name" "rusage all" quit
  line=""
  read -r line < "$name.to_bench" || true
  wait "$paused_pid" || true
  [ "$line" = "exit 0" ] || { echo "ngspice failed on $name.sp ($line), see $SIGNOFF_DIR/$name.log" >&2; exit 1; }
  awk -v asked="$paused_count" '
    /^ *[0-9]+ *: condition met: stop +when time > / { state = 1; next }
    state == 1 && (/^doAnalyses: pause requested$/ || (stops == 0 && /^doAnalyses: Too many iterations without convergence$/)) { state = 2; next }
    state == 2 && /^$/ { next }
    state == 2 && /^(run )?simulation interrupted$/ { state = 0; stops++; next }
    { state = 0; print }
    END { if (stops != asked) { printf "%d stops in the log, %d asked for\n", stops, asked > "/dev/stderr"; exit 1 } }' \
    "$name.log" > "$name.checked.log" || { echo "unexpected stops in $SIGNOFF_DIR/$name.log" >&2; exit 1; }
  check_spice_log "$name.checked.log"
}

# pwl_step AT FROM TO: a single step of a pwl source, as loop_drive.sp writes it
pwl_step() {
  awk -v t="$1" -v a="$2" -v b="$3" 'BEGIN { printf "[ 0 %s %.6e %s %.6e %s ]", a, t, a, t + 50e-12, b }'
}
# arm AT: the commands that move the reference, acquire and release to AT, a nanosecond past the
# next stop. ngspice keeps a source's next breakpoint from the settings it had when it set it, so
# a source altered at a stop takes breakpoints at its new corners only once that one is passed.
# Every source's first corner therefore lies just past each stop until the bench sets it.
arm() {
  armed=("alter vref pulse = $(ref_pulse "$1")" "alter vpump pwl = $(pwl_step "$1" 0 "$supply")"
    "alter vhold pwl = $(pwl_step "$1" "$supply" 0)")
}
ref_pulse() {
  awk -v d="$1" -v v="$supply" 'BEGIN { printf "[ 0 %s %.6e 50p 50p 3.95n 8n ]", v, d }'
}

# ALIGNMENT
# The first ref edge after the release must see the error asked for. From a stop at AT, fb_next
# predicts with PERIOD from the last fb edge the first one at least 1.5 ns later, and the first
# ref edge is set there; the pump is acquired half a nanosecond after it and released one
# reference cycle later. The run then stops just past that fb edge and that ref edge, before
# the acquire, and the reference is moved so that its third edge, the first after the release,
# comes two fb periods after that fb edge plus the head start. Two periods keep the parity of
# edges, because the whole loop's fb edges alternate by about 10 ps from one cycle to the next.
# The dividers' first edges lie off their later ones (at tt one at 0.5 ns, at ss_hot two by
# 3.3 ns, at ff_cold none), so only edges from FB_REGULAR on are taken.
fb_edges() {
  "$MEAS" crossings "$1.txt" --signal "$2" --level "$half" --from $FB_REGULAR --list "$1.fb.list" > /dev/null
}
# fb_next NAME FB AT PERIOD: the predicted edge
fb_next() {
  fb_edges "$1" "$2"
  [ -s "$1.fb.list" ] || { echo "loop: no fb edge in $1 from $FB_REGULAR s by its stop" >&2; exit 1; }
  tail -1 "$1.fb.list" | awk -v at="$3" -v p="$4" '{ t = $1; while (t < at + 1.5e-9) t += p; printf "%.6e\n", t }'
}
# ref_first NAME FB AT PERIOD LEAD: sets first_ref, acquire, release and next_stop for a first
# ref edge on the predicted fb edge
ref_first() {
  fb_predicted=$(fb_next "$1" "$2" "$3" "$4")
  first_ref=$(calc "$fb_predicted + $5")
  ref_delay=$(calc "$first_ref - $BUFFER_GUESS")
  acquire=$(calc "$first_ref + 0.5e-9")
  release=$(calc "$acquire + $REF_PERIOD")
  next_stop=$(awk -v e="$fb_predicted" -v l="$5" 'BEGIN { printf "%.6e", e + (l > 0 ? l : 0) + 0.3e-9 }')
  awk -v l="$5" 'BEGIN { exit !(l > -0.2e-9) }' || { echo "loop: a lead of $5 s puts the acquire before the bench's stop" >&2; exit 1; }
}
# ref_again NAME FB PERIOD LEAD: from the stop past the predicted fb edge, moves the reference and
# the release so that the first ref edge after the release lies LEAD after the fb edge two
# periods on
ref_again() {
  local fb_edge ref_edge buffer
  fb_edges "$1" "$2"
  fb_edge=$(tail -1 "$1.fb.list")
  awk -v e="$fb_edge" -v p="$fb_predicted" 'BEGIN { d = e - p; exit !(d < 0.2e-9 && d > -0.2e-9) }' ||
    { echo "loop: $1's fb edge came at $fb_edge s, where $fb_predicted s was predicted" >&2; exit 1; }
  "$MEAS" crossings "$1.txt" --signal 'v(ref)' --level "$half" --list "$1.ref.list" > /dev/null
  ref_edge=$(head -1 "$1.ref.list")
  [ -n "$ref_edge" ] || { echo "loop: no ref edge in $1 by its stop" >&2; exit 1; }
  buffer=$(calc "$ref_edge - $ref_delay")
  first_ref=$(awk -v e="$fb_edge" -v p="$3" -v l="$4" -v t="$REF_PERIOD" 'BEGIN { printf "%.6e", e + 2 * p + l - 2 * t }')
  ref_delay=$(calc "$first_ref - $buffer")
  release=$(calc "$first_ref + 0.5e-9 + $REF_PERIOD")
}

# OSCILLATOR PRESET
vset=$(vctrl_for "$TARGET_HZ") || {
  echo "loop: code $code does not reach 4.0 GHz between $(echo $dual_vctrls | cut -d' ' -f1) and" \
    "$(echo $dual_vctrls | awk '{ print $NF }') V" >&2
  exit 1
}
kvco=$(tuning "$vset" | cut -d" " -f2)
stage "start state"

# vctrl load of the running oscillator: the charge that a 50 mV step draws, less the current
# before the step
OSC_CYCLES=42 osc_deck vload "$code" 1 "pwl(0 $vset 5n $vset 5.05n $(calc "$vset + 0.05"))" "$trim" 50
sed -i 's/^wrdata \(.*\)$/wrdata \1 i(vctl)/' vload.sp
run_spice vload.sp
load_before=$(measure amp vload.dat mean --signal 'i(vctl)' --from 2e-9 --to 5e-9)
load_after=$(measure amp vload.dat mean --signal 'i(vctl)' --from 5e-9 --to 11e-9)
cvco=$(calc "-($load_after - $load_before) * 6e-9 / 0.05")

# OSCILLATOR IN THE LOOP'S VCTRL NETWORK
# The oscillator bench holds vctrl on an ideal source. In the loop runs the preset gate and the
# filter hold it, and the whole loop ran 2.8 MHz above an oscillator run on an ideal vctrl with
# the same integration rule at tt, of which the gate, filter and parked pump on vctrl give all
# but 0.2 MHz (loop failure notes). So a run of the oscillator in that network, from the
# settled run nearest the preset, moves vset by what it reads, and its settled state starts the
# whole loop's oscillator.
vco_bits=$(awk -v t="$trim" -v c="$code" 'BEGIN {
  for (b = 4; b >= 0; b--) printf "vt%d t%d 0 %s\\n", b, b, (int(t / 2 ^ b) % 2) ? "{vdd}" : 0
  for (b = 5; b >= 0; b--) printf "vc%d c%d 0 %s\\n", b, b, (int(c / 2 ^ b) % 2) ? "{vdd}" : 0 }')
printf "$vco_bits" > loop_vco_bits.spice
osc_source=$(osc_preset_for 1 "$code" "$vset" "$trim" | head -1)
[ -n "$osc_source" ] || { echo "loop: no settled oscillator run of code $code to start from" >&2; exit 1; }
osc_initial "$code" 1 "$trim" "$osc_source" > loop_osc.ic
osc_stop=$OSC_RUN_STOP
while :; do
  osc_fill loop_osc.sp loop_osc.sp TOP="$ROOT/top" STDCELLS="$KIT_CELLS" VSET="$vset" \
    BITS=loop_vco_bits.spice START=loop_osc.ic STOP="$osc_stop" OUT=loop_osc \
    SAVES="$OSC_COIL $(osc_slow_nodes | awk '{ printf "%s ", $2 }')"
  run_spice loop_osc.sp
  status=0
  "$MEAS" settle loop_osc.dat --signal 'v(ap)' --minus 'v(an)' --cycles $OSC_WINDOW \
    --freq-tol $OSC_FREQ_TOL --amp-tol $OSC_AMP_TOL > loop_osc.settle 2> loop_osc.unsettled || status=$?
  [ $status = 0 ] && break
  [ $status = 2 ] || { cat loop_osc.unsettled >&2; echo "loop: settling measurement failed on loop_osc" >&2; exit 1; }
  osc_stop=$(calc "2 * $osc_stop")
  awk -v s="$osc_stop" -v l="$OSC_RUN_LIMIT" 'BEGIN { exit !(s > l) }' &&
    { cat loop_osc.unsettled >&2; echo "loop: the oscillator in the loop's vctrl network has not settled within $OSC_RUN_LIMIT s" >&2; exit 1; }
  echo "loop $SIGNOFF_CORNER: the oscillator in the loop's vctrl network runs again to $osc_stop s" >&2
done
osc_network_hz=$(osc_freq_of loop_osc)

# The rail's load, a first guess for the start state: the CML divider's current in that run and
# the rest of the clock path's, which drew 0.51 mA per volt of VDD at tt, ss_hot and ff_cold at
# 4.0 GHz in the whole loop's holds (loop failure notes)
divider_a=$(measure mean loop_osc.dat 'i(vdivclk)' --signals 'i(vdivclk)' --from "$(osc_settled_from loop_osc)")
iload=$(calc "-1 * $divider_a + 0.51e-3 * $supply")
osc_keep_preset loop_osc "$code" 1 "$vset" "$trim" "$(osc_settled_from loop_osc)" \
  "$(osc_value "$(cat loop_osc.settle)" settled_to_s)" loop_osc.preset "$osc_source"
vset_curve=$vset
vset=$(awk -v v="$vset" -v f="$osc_network_hz" -v t="$TARGET_HZ" -v k="$kvco" 'BEGIN { printf "%.6f\n", v + (t - f) / k }')
elapsed "preset code $code trim $trim: the curve's vctrl $vset_curve V reads $osc_network_hz Hz in the loop's vctrl network, so vctrl $vset V (Kvco $kvco Hz/V, load $cvco F)"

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

# Block operating points: the oscillator's bias, divider and detector at the preset (Newton from
# the slow nodes' levels in the run above), and the loop core with the clock path's mean current
# on the rail. That current is read from the run's hold and carried to a second try.
osc_slow_nodes > osc_slow_nodes.txt
"$MEAS" mean loop_osc.dat --signals "v(ap) v(an) v(xvco.bp) v(xvco.bn) $(awk '{ printf "%s ", $2 }' osc_slow_nodes.txt)" \
  --from "$(osc_settled_from loop_osc)" > osc_start.txt ||
  { echo "loop: no settled oscillator levels from loop_osc.dat" >&2; exit 1; }
awk 'FILENAME == ARGV[1] { slow[$2] = 1; next }
  $2 == "=" && ($1 in slow) { printf ".nodeset %s=%s\n", $1, $3; n++ }
  END { if (n < 40) exit 1 }' osc_slow_nodes.txt osc_start.txt > loop_vco_nodesets.spice ||
  { echo "loop: too few settled slow nodes in osc_start.txt for the oscillator's operating point" >&2; exit 1; }
fill loop_vco_op.sp loop_vco_op.sp VSET="$vset" BITS="$vco_bits" NODESETS=loop_vco_nodesets.spice
run_spice loop_vco_op.sp

# start_state: loop_ic.spice for the present vset and iload
start_state() {
  fill loop_start_op.sp loop_start_op.sp VSET="$vset" ILOAD="$iload"
  run_spice loop_start_op.sp

  # The tanks and the slow nodes start as the oscillator bench starts a run from a settled one:
  # the tanks at the coil current of its swing and every slow node off its settled level by the
  # jump it takes when the tanks swing. The oscillator's other nodes are left to the deck's
  # operating point, solved around them. The detector, the divider and the bias outputs take
  # their block operating points, the loop core and the rail theirs, and every other node the
  # whole loop's optran state. The deck presets vctrl and the filter itself, and ngspice's own
  # nodes inside charge-defined capacitors (the kit varactor's cg_int1) are not in KLU's matrix.
  osc_initial "$code" 1 "$trim" loop_osc.preset > loop_osc_start.ic
  awk '
    function named(node) { sub(/^v\(/, "", node); sub(/\)$/, "", node); return node }
    FILENAME == ARGV[1] {
      split($2, part, "=")
      node = "xaboc." named(part[1])
      if (part[2] !~ /^-?[0-9.]+([eE][-+]?[0-9]+)?$/) { bad = 1; next }
      block[node] = part[2]; tank[node] = 1; started++
      next
    }
    FNR == 1 { for (k = 1; k <= NF; k++) name[FILENAME, k] = $k; next }
    FNR == 2 && FILENAME == ARGV[2] {
      for (k = 2; k <= NF; k++) {
        node = name[FILENAME, k]
        if (node ~ /#|^@|^i\(/) continue
        if (node ~ /^xpeak\./ || node == "ib_vco" || node == "ib_pd") target = "xaboc." node
        else if (node ~ /^xdiv\./ || node == "qp" || node == "qn") target = "xaboc.xclk." node
        else continue
        if (!(target in block)) { block[target] = $k; from_ops++ }
      }
      next
    }
    FNR == 2 && FILENAME == ARGV[3] {
      for (k = 2; k <= NF; k++) {
        node = name[FILENAME, k]
        if (node ~ /#|^@|^i\(/) continue
        if (node ~ /^xloop\./ || node == "vddclk") target = "xaboc." node
        else continue
        if (!(target in block)) { block[target] = $k; from_ops++ }
      }
      next
    }
    FNR == 2 {
      for (k = 2; k <= NF; k++) {
        node = name[FILENAME, k]
        if (node ~ /#|^@|^i\(|_int[0-9]+$/ || node == "vctrl" || node == "preset" || node == "xaboc.xloop.xlpf.zero") continue
        if (node ~ /^xaboc\.xvco\./ && !(node in tank)) continue
        printf ".ic v(%s)=%.6g\n", node, (node in block) ? block[node] : $k
        if (node in tank) placed++
        count++
      }
    }
    END {
      if (bad || started < 40 || placed != started || count < 100 || from_ops < 300) exit 1
      printf "start state: %d nodes, %d of the oscillator from its run, %d from the block operating points\n", count, placed, from_ops > "/dev/stderr"
    }' loop_osc_start.ic loop_vco_op.txt loop_start_op.txt loop_op.txt > loop_ic.spice ||
    { echo "loop: no start state from loop_op.txt, the oscillator run and the block operating points" >&2; exit 1; }
}
start_state
elapsed "start state from optran $OPTRAN and the block operating points"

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
model_step "$MODEL_TIME"
lock_model=$(awk '{ e[++n] = $2 } END { if (n < 10) exit 1; for (k = n - 9; k <= n; k++) s += e[k]; printf "%.4f\n", s / 10 * 1e12 }' model_step.txt) ||
  { echo "loop: model_step.txt is too short" >&2; exit 1; }

# SETTLING RUN
# The stand-in runs at 4.0 GHz at the whole loop's vctrl, so the pump works where it works in
# the transistor run, with the whole loop's own fb edge and rail load. From SETTLE_MIN after the
# release it runs on one window of SETTLE_WINDOW reference cycles at a time until its last two
# windows agree within SETTLE_AGREE ps, and writes settling.result.
# settle_check NAME RELEASE FB: sets settled to 1 when the run's last two windows agree
settle_check() {
  "$MEAS" phase "$1.txt" --ref 'v(ref)' --fb "$3" --level "$half" --cycles 10 \
    --from "$2" --series "$1.series" > "$1.meas"
  last=$(series_mean "$1.series" 1 $SETTLE_WINDOW) || { echo "loop: $1.series is too short" >&2; exit 1; }
  before=$(series_mean "$1.series" $((SETTLE_WINDOW + 1)) $SETTLE_WINDOW) || { echo "loop: $1.series is too short" >&2; exit 1; }
  settled=$(awk -v d="$(calc "$last - $before")" -v tol=$SETTLE_AGREE 'BEGIN { print (d <= tol && d >= -tol) ? 1 : 0 }')
}
# settle_on NAME RELEASE FB: resumes a run from its stop at release + SETTLE_MIN until settled
settle_on() {
  local run_time=$SETTLE_MIN
  settle_check "$1" "$2" "$3"
  while [ "$settled" = 0 ]; do
    run_time=$(calc "$run_time + $SETTLE_WINDOW * $REF_PERIOD")
    if awk -v t="$run_time" -v l="$SETTLE_LIMIT" 'BEGIN { exit !(t > l) }'; then
      echo "loop: $1 has not settled within $SETTLE_LIMIT s: its last windows read $before and $last ps" >&2
      exit 1
    fi
    paused_send "$1" "stop when time > $(calc "$2 + $run_time")" resume
    paused_wait "$1"
    settle_check "$1" "$2" "$3"
  done
  settle_time=$run_time
}
# The run's subshell ends only once the bench writes to settling.go, so its CPU time, with its
# ngspice runs', counts in the stage that waits for it and not where bash happens to reap it.
settling_run() {
  paused_pid=""
  trap '[ -z "$paused_pid" ] || kill_tree "$paused_pid"; read -r line < settling.go' EXIT
  fill loop_settle.sp settle.sp BENCHES="$ROOT/benches" OUT=settle VSET="$vset" TARGET_HZ="$TARGET_HZ" \
    KVCO="$kvco" RISE="$fb_rise" CLOAD="$cvco" ILOAD="$iload" ARM="$(calc "$SETTLE_HOLD + 1e-9")" PAUSE=$SETTLE_HOLD \
    LIMIT="$(calc "$SETTLE_HOLD + 4 * $REF_PERIOD + $SETTLE_LIMIT")" PAUSES=$((4 + SETTLE_CHECKS))
  paused_start settle
  paused_wait settle
  period=$(calc "$RATIO / $TARGET_HZ")
  ref_first settle 'v(fb)' $SETTLE_HOLD "$period" "$PHASE_STEP"
  paused_send settle "alter vref pulse = $(ref_pulse "$ref_delay")" \
    "alter vpump pwl = $(pwl_step "$acquire" 0 "$supply")" "alter vhold pwl = $(pwl_step "$release" "$supply" 0)" \
    "stop when time > $next_stop" resume
  paused_wait settle
  ref_again settle 'v(fb)' "$period" "$PHASE_STEP"
  paused_send settle "alter vref pulse = $(ref_pulse "$ref_delay")" "alter vhold pwl = $(pwl_step "$release" "$supply" 0)" \
    "stop when time > $(calc "$release + $SETTLE_MIN")" resume
  paused_wait settle
  settle_on settle "$release" 'v(fb)'
  paused_end settle
  paused_pid=""
  printf 'release = %s\nrun_time = %s\nlock_ps = %s\nwindow_before_ps = %s\n' "$release" "$settle_time" "$last" "$before" > settling.result
}
SETTLE_CHECKS=$(awk -v l="$SETTLE_LIMIT" -v m="$SETTLE_MIN" -v w="$SETTLE_WINDOW" -v t="$REF_PERIOD" \
  'BEGIN { printf "%d", (l - m) / (w * t) + 2 }')

# TRANSISTOR RUN
# whole_run START_ERROR RUN_TIME: the whole loop from the start state with vctrl held and the
# pump parked, checked at a stop (the hold), then the reference set so that the first error
# after the release is START_ERROR. The hold's frequency over its last two windows must agree
# within FREQ_AGREE, or the hold goes on for another window, up to HOLD_LIMIT. It must lie
# within PRESET_TOLERANCE of 4.0 GHz and the rail drift by less than RAIL_RATE, or the run ends
# there and whole_run sets hold_missed, with vset and iload for another try: vset from the hold's own
# frequency, on the curve shifted by the offset read, and the load from the rail's regulator.
# With start_settling set, the settling run starts once the hold has passed.
window_freq() {
  measure freq loop.txt freq_hz --signal 'v(xaboc.ap)' --minus 'v(xaboc.an)' --from "$1" --to "$2"
}
rail_at() {
  measure mean loop.txt "$1" --signals "$1" --from "$2" --to "$(calc "$2 + 1e-9")"
}
whole_run() {
  local hold=$HOLD_FIRST early middle start_error=$1 run_time=$2 longest=$2
  [ "$FORM_RUNS" = two_run ] || longest=$SETTLE_LIMIT
  hold_missed=""
  fill loop_transistor.sp loop.sp BENCHES="$ROOT/benches" OUT=loop VSET="$vset" TRIM_BITS="$trim_bits" \
    CODE_BITS="$code_bits" ARM="$(calc "$hold + 1e-9")" PAUSE="$hold" LIMIT="$(calc "$HOLD_LIMIT + 4 * $REF_PERIOD + $longest")" \
    PAUSES=$((12 + SETTLE_CHECKS))
  paused_start loop
  whole_pid=$paused_pid
  while :; do
    paused_wait loop
    early=$(calc "$hold - 2 * $HOLD_WINDOW")
    middle=$(calc "$hold - $HOLD_WINDOW")
    f_early=$(window_freq "$early" "$middle")
    f_pre=$(window_freq "$middle" "$hold")
    rail_early=$(rail_at 'v(xaboc.vddclk)' "$early")
    rail_drift=$(calc "$(rail_at 'v(xaboc.vddclk)' "$(calc "$hold - 1e-9")") - $rail_early")
    elapsed "hold to $hold s at vctrl $vset V, rail load $iload A: $f_early then $f_pre Hz, rail drift $rail_drift V"
    "$MEAS" crossings loop.txt --signal 'v(xaboc.fb)' --level "$half" --from $FB_REGULAR --list loop.fb.list \
      > /dev/null 2>&1 || : > loop.fb.list
    if in_tolerance "$(calc "$f_pre - $f_early")" $FREQ_AGREE; then
      [ -s loop.fb.list ] && break
      echo "loop $SIGNOFF_CORNER: no fb edge from $FB_REGULAR s by $hold s, so the hold goes on" >&2
    else
      echo "loop $SIGNOFF_CORNER: the hold's windows differ by more than $FREQ_AGREE Hz, so it goes on" >&2
    fi
    hold=$(calc "$hold + $HOLD_WINDOW")
    awk -v s="$hold" -v l="$HOLD_LIMIT" 'BEGIN { exit !(s > l) }' &&
      { echo "loop: the whole loop's oscillator has not settled within $HOLD_LIMIT s of its start" >&2; exit 1; }
    arm "$(calc "$hold + 1e-9")"
    paused_send loop "${armed[@]}" "stop when time > $hold" resume
  done

  # The load is the regulator's current beyond its bleeder, less what charges the rail's
  # decoupling (200 pF on the rail and 1.8 nF behind 150 ohm at damp), over the last 8 ns
  load_from=$(calc "$hold - 8e-9")
  iload=$(awk -v i="$(measure mean loop.txt i_rail --signals i_rail --from "$load_from" --to "$hold")" \
    -v r0="$(rail_at 'v(xaboc.vddclk)' "$load_from")" -v r1="$(rail_at 'v(xaboc.vddclk)' "$(calc "$hold - 1e-9")")" \
    -v d0="$(rail_at 'v(xaboc.xloop.xreg.damp)' "$load_from")" -v d1="$(rail_at 'v(xaboc.xloop.xreg.damp)' "$(calc "$hold - 1e-9")")" \
    'BEGIN { printf "%.6g\n", i - 200e-12 * (r1 - r0) / 7e-9 - 1.8e-9 * (d1 - d0) / 7e-9 }')
  if ! in_tolerance "$(calc "$f_pre - $TARGET_HZ")" $PRESET_TOLERANCE ||
     ! in_tolerance "$rail_drift" "$(calc "$RAIL_RATE * ($hold - 1e-9 - $early)")"; then
    stage pre-run
    paused_end loop
    whole_pid=""
    shifted=$(calc "$TARGET_HZ - ($f_pre - $(tuning "$vset" | cut -d' ' -f1))")
    vset=$(vctrl_for "$shifted") || {
      echo "loop: the whole loop runs at $f_pre Hz at vctrl $vset V, and no vctrl of code $code gives 4.0 GHz" >&2
      exit 1
    }
    hold_missed=1
    return 0
  fi

  # The whole loop's own 125 MHz edge, 20 to 80% of the rail, which the stand-in copies
  rail=$(measure mean loop.txt 'v(xaboc.vddclk)' --signals 'v(xaboc.vddclk)' --from "$early" --to "$hold")
  fb_rise=$(measure transition loop.txt transition_s --signal 'v(xaboc.xclk.clk125m)' \
    --low "$(calc "0.2 * $rail")" --high "$(calc "0.8 * $rail")" --from "$early")
  if [ -n "${start_settling:-}" ]; then
    rm -f settling.go
    mkfifo settling.go
    settling_run > settling.log 2>&1 &
    settling_pid=$!
    start_settling=""
  fi

  period=$(calc "$RATIO / $f_pre")
  ref_first loop 'v(xaboc.fb)' "$hold" "$period" "$(calc "-1 * $start_error")"
  paused_send loop "alter vref pulse = $(ref_pulse "$ref_delay")" \
    "alter vpump pwl = $(pwl_step "$acquire" 0 "$supply")" "alter vhold pwl = $(pwl_step "$release" "$supply" 0)" \
    "stop when time > $next_stop" resume
  paused_wait loop
  ref_again loop 'v(xaboc.fb)' "$period" "$(calc "-1 * $start_error")"
  loop_release=$release
  loop_stop=$(calc "$release + $run_time")
  paused_send loop "alter vref pulse = $(ref_pulse "$ref_delay")" "alter vhold pwl = $(pwl_step "$release" "$supply" 0)" \
    "stop when time > $loop_stop" resume
  paused_wait loop
}

# transistor_run START_ERROR RUN_TIME: whole_run, tried again from the hold's own frequency
# when the first hold misses the preset, and the run's first error, lock position and charge
transistor_run() {
  local try=1
  while :; do
    whole_run "$1" "$2"
    [ -n "$hold_missed" ] || break
    [ $try -lt $START_TRIES ] || {
      echo "loop: after $START_TRIES starts the whole loop holds at $f_pre Hz with $rail_drift V of rail drift" >&2
      exit 1
    }
    try=$((try + 1))
    elapsed "the hold missed 4.0 GHz or drifted, so the run starts again at vctrl $vset V with rail load $iload A"
    stage "start state"
    start_state
    stage "transistor run"
  done
}

# whole_figures: the run's first error, the whole loop's own lock position and the correction
whole_figures() {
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

stage "transistor run"
if [ "$FORM_RUNS" = two_run ]; then
  # The run starts START_LEAD ahead of the model's lock position
  start_target=$(calc "$lock_model * 1e-12 - $START_LEAD")
  start_settling=1
  transistor_run "$start_target" "$(calc "11.5 * $REF_PERIOD")"
  paused_end loop
  whole_pid=""
  whole_figures
  elapsed "transistor run done, started at $first_ps ps"

  stage "settling run"
  echo go > settling.go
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
  elapsed "settling run done after $settle_time s, locks at $lock_ps ps"

  # START RULE
  # The run must start ahead of the settling run's lock position by more than the two lock
  # positions differ, or the sign of its first charge says nothing. When it has not, it runs
  # again from the settling run's lock position, twice their difference or START_LEAD ahead,
  # whichever is more.
  lock_gap=$(awk -v a="$lock_ps" -v b="$lock_whole" 'BEGIN { d = a - b; printf "%.4f\n", d < 0 ? -d : d }')
  start_lead=$(calc "$lock_ps - $first_ps")
  if ! awk -v l="$start_lead" -v g="$lock_gap" 'BEGIN { exit !(l > g) }'; then
    echo "loop $SIGNOFF_CORNER: the run started $start_lead ps ahead of the settling run's lock position, and the lock positions differ by $lock_gap ps, so it runs again" >&2
    stage "transistor run"
    start_state
    transistor_run "$(awk -v l="$lock_ps" -v g="$lock_gap" -v m="$START_LEAD" \
      'BEGIN { d = 2 * g * 1e-12; if (d < m) d = m; printf "%.6e", l * 1e-12 - d }')" "$(calc "11.5 * $REF_PERIOD")"
    paused_end loop
    whole_pid=""
    whole_figures
    lock_gap=$(awk -v a="$lock_ps" -v b="$lock_whole" 'BEGIN { d = a - b; printf "%.4f\n", d < 0 ? -d : d }')
    start_lead=$(calc "$lock_ps - $first_ps")
    elapsed "transistor run again, started at $first_ps ps"
  fi
else
  # The whole loop from the 1 ns error, settled as the settling run is
  transistor_run "-$PHASE_STEP" "$SETTLE_MIN"
  settle_on loop "$loop_release" 'v(xaboc.fb)'
  loop_stop=$(calc "$loop_release + $settle_time")
  paused_end loop
  whole_pid=""
  whole_figures
  lock_ps=$last
  lock_pp=$(pick lock_pp_ps loop.meas)
  start_ps=$first_ps
  series=loop.series
  release_for_model=$loop_release
  lock_whole=$lock_ps
  lock_gap=0
  start_lead=$(calc "$lock_ps - $first_ps")
  elapsed "whole settling run done after $settle_time s, locks at $lock_ps ps"
fi

stage comparison
"$MEAS" lock loop.txt --ref 'v(ref)' --fb 'v(xaboc.fb)' --level "$half" --osc 'v(xaboc.ap)' \
  --osc-minus 'v(xaboc.an)' --cycles 10 --ratio 32 > loop.lock
"$MEAS" power loop.txt --voltage 'v(vdd)' --current 'i(vdd)' --from "$(calc "$loop_stop - 10 * $REF_PERIOD")" > power.meas

# The charge must lower vctrl when the run starts with fb ahead of the lock position, and the
# start must lie outside the lock positions' difference for its sign to count
correction_ok=$(awk -v q="$correction_q" -v e="$first_ps" -v lock="$lock_ps" -v l="$start_lead" -v g="$lock_gap" \
  'BEGIN { print ((e - lock) * q > 0 && l > g) ? 1 : 0 }')

# MODEL AGAINST THE SETTLING RUN
# Over the same ref edges from the release
model_step "$settle_time"
"$MEAS" agree "$series" --model model_step.txt --step "-$PHASE_STEP" \
  --from "$release_for_model" --min-points $AGREE_POINTS > agree.meas
sed 's/^/model step: /' model_step.fig agree.meas >&2

# FIGURES
figure code "$code"
figure trim "$trim"
figure vset_v "$vset"
figure kvco_mhz_v "$(calc "$kvco / 1e6")"
figure cvco_pf "$(calc "$cvco * 1e12")"
figure fb_rise_ps "$(calc "$fb_rise * 1e12")"
figure preset_charge_fc "$(calc "$preset_charge * 1e15")"
figure network_offset_mhz "$(calc "($osc_network_hz - $(tuning "$vset_curve" | cut -d' ' -f1)) / 1e6")"
figure start_error_ps "$start_ps"
figure lock_pp_ps "$lock_pp"
figure lock_static_ps "$lock_ps"
figure lock_whole_ps "$lock_whole"
figure lock_model_ps "$lock_model"
figure lock_gap_ps "$lock_gap"
figure settle_time_us "$(calc "$settle_time * 1e6")"
figure pre_run_err_mhz "$(calc "($f_pre - $TARGET_HZ) / 1e6")"
figure transistor_start_ps "$first_ps"
figure start_lead_ps "$start_lead"
figure transistor_pp_ps "$(pick lock_pp_ps loop.lock)"
figure count_err "$(pick count_err loop.lock)"
figure cycle_count_err "$(pick cycle_count_err loop.lock)"
figure correction_fc "$(calc "$correction_q * 1e15")"
figure correction_ok "$correction_ok"
figure power_mw "$(calc "$(pick power_w power.meas) * 1e3")"
figure model_err_pct "$(pick model_err_pct agree.meas)"
figure settle_overshoot_pct "$(pick transistor_overshoot_pct agree.meas)"
figure settle_zero_cross_us "$(pick transistor_zero_cross_us agree.meas)"
figure model_overshoot_pct "$(pick model_overshoot_pct agree.meas)"
figure model_zero_cross_us "$(pick model_zero_cross_us agree.meas)"
elapsed "done, $FORM_RUNS form"
