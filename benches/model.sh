#!/bin/bash
# MODEL_TABLE_ONLY=1 stops the bench once model_table.txt is written, before the loop model
# runs, for work on the characterisation alone. It then prints no figure but cpu_s.
# Run as `benches/model.sh loop`, the script is the loop bench: it characterises only the
# dual-core tuning at its preset code, the pump, the PFD and the loads, then runs the loop on
# transistors (benches/loop_runs.sh) and the model's phase step from the same table.
FORM=${1:-model}
case $FORM in
  model | loop) ;;
  *) echo "model.sh: unknown form '$FORM' (model or loop)" >&2; exit 2 ;;
esac
. benches/common.sh
BENCH=$FORM
. "$ROOT/benches/osc_lib.sh"

TABLE=model_table.txt
[ "$FORM" = model ] || TABLE=step_table.txt
REF_HZ=125e6
RATIO=32
TARGET_HZ=4.0e9
OSC_STEPS=50                       # the loop run's step, 5 ps at 4 GHz (DR-10)
VCTRL_POINTS="0.4 0.65 PARK 1.15 1.4"
TONE_COUNT=12                      # log spaced from 100 kHz to 50 MHz
LATE_FALLBACK=1e-9

# printed FILE NAME: a value that ngspice printed as NAME = VALUE
printed() {
  local value
  value=$(awk -v name="$2" '$1 == name && $2 == "=" { print $3 }' "$1" | tail -1)
  if [ -z "$value" ]; then
    echo "no $2 in $1" >&2
    exit 1
  fi
  echo "$value"
}

# row KEY VALUE...: one line of the table
row() {
  echo "$*" >> "$TABLE.new"
}

# run_to_stop DECK: run_spice for a deck whose run ends on a stop condition. ngspice logs the
# stop as "simulation interrupted", which run_spice takes for a failure, so that line alone is
# left out of the log check when the deck's own condition was met.
run_to_stop() {
  local deck=$1 log=${1%.*}.log
  if ! ngspice -b "$deck" > "$log" 2>&1; then
    echo "ngspice failed on $deck, see $SIGNOFF_DIR/$log" >&2
    tail -20 "$log" >&2
    exit 1
  fi
  if grep -q 'condition met: stop' "$log"; then
    grep -v 'simulation interrupted' "$log" > "$log.checked"
    check_spice_log "$log.checked"
  else
    check_spice_log "$log"
  fi
}

supply=$SIGNOFF_VDD
park=$(calc "$supply / 2")
half=$(calc "$supply / 2")
rm -f "$TABLE.new"
tones=$(awk -v n=$TONE_COUNT 'BEGIN { for (k = 0; k < n; k++) printf "%.4g ", 1e5 * 500 ^ (k / (n - 1)) }')

# PUMP SWEEP AND LOADS
# The runs alone; they are read after the lock point is known
pump_dc_runs() {
  stage pump_dc
  # One DC sweep of vctrl at each current setting. Each current is read at the lock point; the
  # compliance ends are where a current falls to half its value at park, the narrowest over the
  # settings.
  fill model_pump_dc.sp model_pump_dc.sp VDD="$supply" STEP="$(calc "$supply / 20")" SWEEP_END="$(calc "$supply * 1.025")"
  run_spice model_pump_dc.sp
}
load_runs() {
  stage loads
  fill model_loads.sp model_loads.sp
  run_spice model_loads.sp
  fill model_park.sp model_park.sp
  run_spice model_park.sp
}

# AMPLITUDE DETECTOR
# The peak ramps from 0.68 to 0.80 of VDD and back at 1.35 mV/ns, the rate of the peak bench,
# and the trip is the mean of the peaks at the rising and the falling crossing of amp_hi, which
# cancels the detector's delay. The run stops at the falling crossing.
detector_part() {
  stage detector
  ramp_ns=$(calc "0.12 * $supply / 1.35e-3")
  turn=$(calc "(20 + $ramp_ns) * 1e-9")
  peak_crossing() {
    awk -v rising="$1" -v from="$2" -v to="$3" -v level="$(calc "$supply / 2")" '
      NR == 1 { for (k = 1; k <= NF; k++) if ($k == "v(amp_hi)") column = k; next }
      $1 < from || $1 > to { last = ""; next }
      last != "" && ((rising && last < level && $column >= level) || (!rising && last >= level && $column < level)) {
        printf "%.6e\n", time + (level - last) * ($1 - time) / ($column - last); found = 1; exit }
      { last = $column; time = $1 }
      END { if (!found) exit 1 }' model_peak.txt
  }
  fill model_peak.sp model_peak.sp LOW=0.68 HIGH=0.80 RAMP="$ramp_ns ns" HALF="$(calc "$supply / 2")" \
    TURN="$(calc "20 + $ramp_ns")n" STOP="$(calc "20 + 2 * $ramp_ns")n"
  run_to_stop model_peak.sp
  trip_rise=$(peak_crossing 1 5e-9 "$turn") || { echo "amp_hi does not rise on the ramp" >&2; exit 1; }
  trip_fall=$(peak_crossing 0 "$turn" 1) || trip_fall=""
  [ -n "$trip_fall" ] || { echo "amp_hi does not fall on the ramp" >&2; exit 1; }
  peak_rise=$(measure amp model_peak.txt amp_pk --signal 'v(p)' --minus 'v(n)' \
    --from "$(calc "$trip_rise - 2e-9")" --to "$trip_rise")
  peak_fall=$(measure amp model_peak.txt amp_pk --signal 'v(p)' --minus 'v(n)' \
    --from "$(calc "$trip_fall - 2e-9")" --to "$trip_fall")
  trip=$(calc "($peak_rise + $peak_fall) / 2")
  echo "model: detector trip $trip V (rising $peak_rise V, falling $peak_fall V)" >&2
}

# The loop form runs the detector, the first code search and the pump sweep and loads as
# lanes, because none of them uses another's runs or presets; the model form runs the detector
# alone and its lanes after it
if [ "$FORM" = loop ]; then
  loop_find_code() {
    stage characterisation
    code=$(osc_find_code 1 "$TARGET_HZ" "$park" 20)
  }
  loop_blocks() {
    pump_dc_runs
    load_runs
  }
  lane detector trip detector_part
  lane find code loop_find_code
  lane loads "" loop_blocks
  lanes_wait
  . ./lane_detector.vars
  . ./lane_find.vars
else
  detector_part
fi

# OSCILLATOR
# swing_at NAME CODE DUAL TRIM: the differential peak at park, kept in swing[TRIM]
declare -A swing=()
swing_at() {
  if [ -z "${swing[$4]:-}" ]; then
    osc_run "${1}_t$4" "$2" "$3" "$park" "$4" $OSC_STEPS
    swing[$4]=$(osc_amp "${1}_t$4")
  fi
}

# under TRIM: the swing at TRIM stays at or under the trip
under() {
  awk -v a="${swing[$1]}" -v t="$trip" 'BEGIN { exit !(a <= t) }'
}

# trip_trim NAME CODE DUAL: sets last_trim to the last trim under the trip at this code, as the
# logic's trim ramp ends. It is interpolated from TRIP_TRIM_START and a point four codes towards
# the trip, then walked down while it trips and up while its neighbour does not.
TRIP_TRIM_START=10                       # near the trip with the present tail DAC
trip_trim() {
  local name=$1 code=$2 dual=$3 start=$TRIP_TRIM_START other trim
  swing_at "$name" "$code" "$dual" $start
  if under $start; then other=$((start + 4)); else other=$((start - 4)); fi
  swing_at "$name" "$code" "$dual" $other
  trim=$(awk -v ta=$start -v a="${swing[$start]}" -v tb=$other -v b="${swing[$other]}" -v t="$trip" 'BEGIN {
    c = (b != a) ? ta + (t - a) * (tb - ta) / (b - a) : ta
    c = int(c); if (c < 1) c = 1; if (c > 30) c = 30; print c }')
  swing_at "$name" "$code" "$dual" "$trim"
  while ! under "$trim"; do
    if [ "$trim" -le 1 ]; then
      echo "model: trim 1 already trips the detector at code $code" >&2
      exit 1
    fi
    trim=$((trim - 1))
    swing_at "$name" "$code" "$dual" "$trim"
  done
  while [ "$trim" -lt 31 ]; do
    swing_at "$name" "$code" "$dual" $((trim + 1))
    under $((trim + 1)) || break
    trim=$((trim + 1))
  done
  last_trim=$trim
}

# PRESET FOR THE LOOP
# As the logic calibrates: the code at a middle trim, the trim ramp at that code, the code
# again at the trim; then the tuning at that code over the lock window.
# The second search starts from the first one's code, which the trim ramp has run at the new
# trim, and interpolates in 1/f^2 with the step per code between that code and its neighbour at
# the middle trim. Like the logic's search from 32, it ends between two adjacent codes and takes
# the nearer, without the runs far from 4.0 GHz.
if [ "$FORM" = loop ]; then
  stage characterisation
  swing=()
  trip_trim preset "$code" 1
  trim=$last_trim

  # done_freq CODE TRIM: the frequency of an earlier settled run at park, if there is one
  done_freq() {
    local key
    key=$(echo "osc_done_${1}_1_${park}_${2}_${OSC_STEPS}_$(osc_supply_key)" | tr -c 'A-Za-z0-9._\n-' '_')
    [ -f "$key.settle" ] && osc_value "$(cat "$key.settle")" freq_hz
  }
  per_code=$(awk -v c="$code" -v a="$(done_freq $((code - 1)) 20 || true)" -v f="$(done_freq "$code" 20)" \
    -v b="$(done_freq $((code + 1)) 20 || true)" 'BEGIN {
      if (a != "") { print 1 / f ^ 2 - 1 / a ^ 2; exit }
      if (b != "") { print 1 / b ^ 2 - 1 / f ^ 2; exit }
      exit 1 }') || { echo "model: no neighbour of code $code in the first search" >&2; exit 1; }
  declare -A code_freq=()
  below=-1
  above=64
  while :; do
    [ -n "${code_freq[$code]:-}" ] || code_freq[$code]=$(osc_freq "find_1_$code" "$code" 1 "$park" "$trim" $OSC_STEPS)
    if awk -v f="${code_freq[$code]}" -v t="$TARGET_HZ" 'BEGIN { exit !(f > t) }'; then below=$code; else above=$code; fi
    [ $((above - below)) -gt 1 ] || break
    [ "$below" != 63 ] && [ "$above" != 0 ] || break
    next=$(awk -v c="$code" -v f="${code_freq[$code]}" -v t="$TARGET_HZ" -v k="$per_code" \
      'BEGIN { n = c + (1 / t ^ 2 - 1 / f ^ 2) / k; printf "%d\n", (n < 0) ? n - 0.5 : n + 0.5 }')
    [ "$next" -gt "$below" ] || next=$((below + 1))
    [ "$next" -lt "$above" ] || next=$((above - 1))
    code=$next
  done
  if [ "$below" -lt 0 ]; then code=$above
  elif [ "$above" -gt 63 ]; then code=$below
  elif awk -v a="${code_freq[$below]}" -v b="${code_freq[$above]}" -v t="$TARGET_HZ" 'BEGIN { exit !(a - t < t - b) }'; then code=$below
  else code=$above
  fi
  dual_vctrls=""
  dual_freqs=""
  for point in $VCTRL_POINTS; do
    [ "$point" = PARK ] && point=$park
    osc_run "preset_v$point" "$code" 1 "$point" "$trim" $OSC_STEPS
    dual_vctrls="$dual_vctrls $point"
    dual_freqs="$dual_freqs $(osc_freq_of "preset_v$point")"
  done
  dual_ref_code=$code
  echo "model: loop preset code $code, trim $trim" >&2
fi

# osc_mode MODE: the oscillator part of the table in one mode, left in MODE_* variables
osc_mode() {
  local mode=$1
  dual=$([ "$mode" = dual ] && echo 1 || echo 0)
  stage "osc_$mode"

  # SEARCH TRIM AT THE FIRST SEARCH CODE
  # The logic's search runs every trial at the trim its coarse step found at code 32
  swing=()
  trip_trim "${mode}_c32" 32 "$dual"
  search_trim=$last_trim

  # BANK BITS AT PARK
  # Each bit of code 32 toggled alone; the bank is close to linear in 1/f^2
  base=$(osc_freq_of "${mode}_c32_t$search_trim")
  inv2=""
  for bit in 0 1 2 3 4 5; do
    code=$((32 ^ (1 << bit)))
    osc_run "${mode}_bit$bit" "$code" "$dual" "$park" "$search_trim" $OSC_STEPS
    inv2="$inv2 $(awk -v f="$(osc_freq_of "${mode}_bit$bit")" -v b="$base" -v on=$(((code >> bit) & 1)) \
      'BEGIN { printf "%.6e", (on ? 1 : -1) * (1 / f ^ 2 - 1 / b ^ 2) }')"
  done

  # The code the bit model puts nearest 4.0 GHz
  ref_code=$(awk -v b="$base" -v bits="$inv2" -v t=$TARGET_HZ 'BEGIN {
    split(bits, w, " ")
    for (c = 0; c < 64; c++) {
      y = 1 / b ^ 2
      for (k = 0; k < 6; k++) y += (int(c / 2 ^ k) % 2 - int(32 / 2 ^ k) % 2) * w[k + 1]
      if (y <= 0) continue
      e = 1 / sqrt(y) - t; if (e < 0) e = -e
      if (best == "" || e < error) { best = c; error = e }
    }
    print best }')

  # SWING AGAINST TRIM AT THE REFERENCE CODE
  # The final trim as the logic finds it, and 12 and 24 for the ends of the table
  swing=()
  trip_trim "${mode}_ref" "$ref_code" "$dual"
  final_trim=$last_trim
  swing_at "${mode}_ref" "$ref_code" "$dual" 12
  swing_at "${mode}_ref" "$ref_code" "$dual" 24

  # SWING AGAINST FREQUENCY BETWEEN CODE 32 AND THE REFERENCE CODE
  # The exponent p of amplitude ~ f^p at the search trim, which the model applies at every code
  # away from the reference code
  swing_at "${mode}_ref" "$ref_code" "$dual" "$search_trim"
  amp_exponent=2
  if [ "$ref_code" != 32 ]; then
    amp_exponent=$(awk -v a="$(osc_amp "${mode}_c32_t$search_trim")" -v fa="$base" -v b="${swing[$search_trim]}" \
      -v fb="$(osc_freq_of "${mode}_ref_t$search_trim")" 'BEGIN { printf "%.4f", log(a / b) / log(fa / fb) }')
  fi
  echo "model: $mode amplitude goes as f^$amp_exponent between code 32 and code $ref_code at trim $search_trim" >&2
  trims=$(printf '%s\n' "${!swing[@]}" | sort -n | tr '\n' ' ')
  amps=""
  for trim in $trims; do amps="$amps ${swing[$trim]}"; done
  echo "model: $mode search trim $search_trim, reference code $ref_code, final trim $final_trim" >&2

  # TUNING AT THE REFERENCE CODE
  vctrls=""
  freqs=""
  for point in $VCTRL_POINTS; do
    [ "$point" = PARK ] && point=$park
    osc_run "${mode}_v$point" "$ref_code" "$dual" "$point" "$final_trim" $OSC_STEPS
    vctrls="$vctrls $point"
    freqs="$freqs $(osc_freq_of "${mode}_v$point")"
  done

  # SUPPLY PUSHING BY PATH AND TONE FREQUENCY (R3-13)
  # As the osc bench forms it; the core's gain and tail node response come from the final trim
  # and its neighbour
  neighbour=$((final_trim < 31 ? final_trim + 1 : final_trim - 1))
  swing_at "${mode}_ref" "$ref_code" "$dual" "$neighbour"
  core_gain=$(osc_core_gain "${mode}_ref_t$final_trim" "${mode}_ref_t$neighbour")
  osc_push_static "${mode}_path" "$ref_code" "$dual" "$park" "$final_trim" > "${mode}_push.static"
  osc_push_transfer "${mode}_transfer" "$ref_code" "$dual" "$park" "$final_trim" "${mode}_ref_t$final_trim"
  osc_push_sum "${mode}_push.static" "${mode}_transfer.transfer" "$tones" "$core_gain" > "${mode}_push.tones"
  push=$(awk '{ m = sqrt($2 ^ 2 + $3 ^ 2); printf "%.6g ", ($2 < 0) ? -m : m }' "${mode}_push.tones")

  eval "${mode}_ref_code=\$ref_code ${mode}_inv2=\$inv2 ${mode}_trims=\$trims ${mode}_amps=\$amps"
  eval "${mode}_amp_exponent=\$amp_exponent"
  eval "${mode}_vctrls=\$vctrls ${mode}_freqs=\$freqs ${mode}_push=\$push"
}

# DIVIDER CHAIN, CLOCK RAIL AND DELAY PUSHING (model form)
blocks() {
  pump_dc_runs
  load_runs

# DIVIDER CHAIN
stage divider
# The whole chain while its input rises from 4.4 to 5.8 GHz, above any code the search tries.
# Every stage is checked on its own edges: between two rising edges of a divider's output lie
# exactly two rising edges of its input, and one for the converter and the fb shifter. Edges
# are counted rather than phases, so the stages' delays, which grow near the limit, do not
# enter. div_max_hz is the input frequency at the first period that holds a wrong count.
div_from=4.4e9
div_to=5.8e9
div_warm=12e-9
div_slope=2.8e16
div_stop=$(calc "$div_warm + ($div_to - $div_from) / $div_slope")
fill model_div.sp model_div.sp F0=$div_from T0=$div_warm SLOPE=$div_slope STOP="$div_stop" \
  STEP="$(calc "1 / ($div_to * 50)")"
run_spice model_div.sp
rail_half=$(calc "0.85 * $supply / 2")
div_edges() {
  "$MEAS" crossings model_div.txt --signal "$1" ${3:+--minus "$3"} --level "$2" --from 10e-9 \
    --list "model_div_$4.list" > /dev/null || : > "model_div_$4.list"
}
div_edges 'v(ckp)' 0 'v(ckn)' in
div_edges 'v(x1.qp)' 0 'v(x1.qn)' cml
for stage in clk2g clk1g_core clk500m clk250m clk125m clk62m5; do
  div_edges "v(x1.$stage)" "$rail_half" "" "$stage"
done
div_edges 'v(fb)' "$half" "" fb
div_edges 'v(tap)' "$half" "" tap
div_bad=""
for relation in in:cml:2 cml:clk2g:1 clk2g:clk1g_core:2 clk1g_core:clk500m:2 clk500m:clk250m:2 \
    clk250m:clk125m:2 clk125m:clk62m5:2 clk125m:fb:1 clk62m5:tap:1; do
  IFS=: read input output ratio <<< "$relation"
  bad=$(awk -v ratio="$ratio" '
    FILENAME == ARGV[1] { edge[++n] = $1; next }
    { out[++m] = $1 }
    END {
      if (m < 3) { print "few"; exit }
      k = 1
      for (j = 2; j <= m; j++) {
        count = 0
        while (k <= n && edge[k] <= out[j - 1]) k++
        for (i = k; i <= n && edge[i] <= out[j]; i++) count++
        if (count != ratio) { print out[j - 1]; exit }
      }
      print "none"
    }' "model_div_$input.list" "model_div_$output.list")
  # A stage after one that miscounted may stop altogether, which its first miscount already covers
  if [ "$bad" = few ]; then
    [ -n "$div_bad" ] || { echo "model: too few edges from $output" >&2; exit 1; }
    continue
  fi
  if [ "$bad" != none ] && { [ -z "$div_bad" ] || awk -v a="$bad" -v b="$div_bad" 'BEGIN { exit !(a < b) }'; }; then
    div_bad=$bad
    echo "model: the chain miscounts from $(calc "$bad * 1e9") ns at $output" >&2
  fi
done
if [ -z "$div_bad" ]; then
  div_max=$div_to
  div_note="div_max_hz is the top of the frequency ramp, a lower bound: every stage divided correctly all the way"
else
  div_max=$(awk -v t="$div_bad" -v f0=$div_from -v t0=$div_warm -v k=$div_slope \
    'BEGIN { if (t < t0) exit 1; printf "%.6e", f0 + k * (t - t0) }') || {
    echo "the chain miscounts before the frequency ramp" >&2
    exit 1
  }
  div_note="div_max_hz is the input frequency at the first period of any stage that miscounted"
fi

# CLOCK RAIL
stage rail
# The rail carries the clock path's own current, measured here: its operating point with the
# oscillator stopped (lightest) and its mean over the second of two tap periods from 4 ns of a
# run at 4.6 GHz (heaviest), which must agree within 1%. Settling and gain are taken at both
# loads and the worse is kept.
fill model_rail_idle.sp model_rail_idle.sp
run_spice model_rail_idle.sp
rail_light=$(printed model_rail_idle.txt iclk)
awk -v v="$(printed model_rail_idle.txt vib_cml)" 'BEGIN { exit !(v > 0.3) }' || { echo "model: bias is off in the idle clock path run" >&2; exit 1; }
rail_tap=$(calc "64 / 4.6e9")
rail_stop=$(calc "4e-9 + 2 * $rail_tap")
fill model_rail_steady.sp model_rail_steady.sp FIN=4.6e9 STOP="$rail_stop"
run_spice model_rail_steady.sp
rail_first=$(measure amp model_rail_steady.txt mean --signal iclk --from "$(calc "$rail_stop - 2 * $rail_tap")" --to "$(calc "$rail_stop - $rail_tap")")
rail_heavy=$(measure amp model_rail_steady.txt mean --signal iclk --from "$(calc "$rail_stop - $rail_tap")" --to "$rail_stop")
awk -v a="$rail_first" -v b="$rail_heavy" 'BEGIN { d = a - b; exit !(d <= 0.01 * b && -d <= 0.01 * b) }' || {
  echo "model: the clock path current at 4.6 GHz has not settled: $rail_first against $rail_heavy" >&2
  exit 1
}
rail_nominal=$(calc "0.85 * $supply")

# Settling from the start of a 1 us supply ramp to within 1% of the final rail, with settle
# held high (reset) and held low (the reference filter, about 40 us, in the path), then the
# gain from vdd at each tone frequency. The final rail is the mean over the last 50 us of each
# run; with settle low it still creeps about 0.2 mV a 100 us at 300 us, far inside the band.
rail_settle=0
rail_slow=0
rm -f model_rail_gain_*.txt
for rail_load in light heavy; do
  eval "rail_current=\$rail_$rail_load"
  fill model_rail_up.sp model_rail_high_$rail_load.sp SETTLE_STATE=high SETTLE_INPUT=vddbias ILOAD="$rail_current" \
    VSTEADY="$rail_nominal" STEP=2n STOP=6u OUT=model_rail_high_$rail_load.txt
  run_spice model_rail_high_$rail_load.sp
  settled=$(measure band model_rail_high_$rail_load.txt settled_s --signal 'v(vddclk)' --tolerance 0.01 --final-from 5e-6)
  rail_settle=$(awk -v a="$rail_settle" -v b="$settled" 'BEGIN { print (b > a) ? b : a }')
  fill model_rail_up.sp model_rail_low_$rail_load.sp SETTLE_STATE=low SETTLE_INPUT=0 ILOAD="$rail_current" \
    VSTEADY="$rail_nominal" STEP=50n STOP=400u OUT=model_rail_low_$rail_load.txt
  run_spice model_rail_low_$rail_load.sp
  settled=$(measure band model_rail_low_$rail_load.txt settled_s --signal 'v(vddclk)' --tolerance 0.01 --final-from 350e-6)
  rail_slow=$(awk -v a="$rail_slow" -v b="$settled" 'BEGIN { print (b > a) ? b : a }')
  fill model_rail_ac.sp model_rail_ac_$rail_load.sp ILOAD="$rail_current" TONES="$tones" OUT=model_rail_gain_$rail_load.txt
  run_spice model_rail_ac_$rail_load.sp
done
rail_gains=$(awk -v tones="$tones" '
  BEGIN { n = split(tones, tone, " ") }
  FNR == 1 { file++ }
  { k = FNR; at[file, k] = $1; gain[file, k] = $2; count[file] = FNR }
  END {
    if (file != 2 || count[1] != n || count[2] != n) { print "expected " n " rail gains at each load" > "/dev/stderr"; exit 1 }
    for (k = 1; k <= n; k++) {
      for (f = 1; f <= 2; f++)
        if (at[f, k] / tone[k] > 1.001 || at[f, k] / tone[k] < 0.999) { print "rail gain out of order" > "/dev/stderr"; exit 1 }
      printf "%.6g ", (gain[1, k] > gain[2, k]) ? gain[1, k] : gain[2, k]
    }
  }' model_rail_gain_light.txt model_rail_gain_heavy.txt)

# DELAY PUSHING
stage clock_push
# The clock path on a bench rail at 4 GHz, four runs: vddclk 15 mV below and above nominal
# (fb moves up to 2 ns/V, and the phase is read modulo a tank period), then vdd 30 mV below and
# above, each from its own operating point so the bias has settled
# at its vdd. Each clk1g edge (both ways, at half of vdd) and each fb rising edge is read as
# its phase against the drive, modulo a tank period, over two windows of one tap period (the
# pattern of the chain's loads) from 16 ns, which must agree within 0.2 ps. The output figure
# is the clk1g edge that moves most.
step_clk=0.015
step_v=0.03
for push_run in clk_lo:$supply:$(calc "$rail_nominal - $step_clk") clk_hi:$supply:$(calc "$rail_nominal + $step_clk") \
    vdd_lo:$(calc "$supply - $step_v"):$rail_nominal vdd_hi:$(calc "$supply + $step_v"):$rail_nominal; do
  IFS=: read push_name push_vdd push_vddclk <<< "$push_run"
  fill model_clk_push.sp model_push_$push_name.sp STOP=48n VDD="$push_vdd" VDDCLK="$push_vddclk"
  run_spice model_push_$push_name.sp
  mv model_clk_push.txt model_push_$push_name.txt
done
# push_phase FILE SIGNAL FROM TO [--falling]: mean edge phase in a window against the drive (s),
# unwrapped about the first edge of the signal's first window, into push_value
push_phase() {
  "$MEAS" crossings "$1" --signal "$2" --level 0 --from "$3" --to "$4" $5 --list model_push.list > /dev/null
  [ -n "$push_reference" ] || push_reference=$(awk 'NR == 1 { printf "%.9e\n", $1 - 250e-12 * int($1 / 250e-12) }' model_push.list)
  push_value=$(awk -v ref="$push_reference" '
    function wrap(x) { while (x > 125e-12) x -= 250e-12; while (x <= -125e-12) x += 250e-12; return x }
    { sum += wrap($1 - 250e-12 * int($1 / 250e-12) - ref); n++ }
    END { if (!n) exit 1; printf "%.9e\n", sum / n }' model_push.list)
}
# slopes SIGNAL [--falling]: delay change per V of vddclk and of vdd
slopes() {
  local run first means=""
  push_reference=""
  for run in clk_lo clk_hi vdd_lo vdd_hi; do
    push_phase model_push_$run.txt "$1" 16e-9 32e-9 "${2:-}"
    first=$push_value
    push_phase model_push_$run.txt "$1" 32e-9 48e-9 "${2:-}"
    awk -v a="$first" -v b="$push_value" 'BEGIN { d = a - b; exit !(d <= 0.2e-12 && -d <= 0.2e-12) }' || {
      echo "model: the $1${2:+ ($2)} delay in run $run has not settled: $first against $push_value" >&2
      exit 1
    }
    means="$means $(calc "($first + $push_value) / 2")"
  done
  echo $means | awk '{ for (k = 1; k <= 3; k += 2) { d = $(k + 1) - $k; if (d > 100e-12 || d < -100e-12) exit 1 } }' || {
    echo "model: the $1 delay moves by over 100 ps between two runs, too near half a tank period to read" >&2
    exit 1
  }
  echo $means | awk -v dc="$step_clk" -v dv="$step_v" '{ printf "%.6e %.6e\n", ($2 - $1) / (2 * dc), ($4 - $3) / (2 * dv) }'
}
slopes pin_mid > model_push_rise.txt
slopes pin_mid --falling > model_push_fall.txt
slopes fb_mid > model_push_fb.txt
read rise_vddclk rise_vdd < model_push_rise.txt
read fall_vddclk fall_vdd < model_push_fall.txt
read fb_vddclk fb_vdd < model_push_fb.txt
larger() { awk -v a="$1" -v b="$2" 'BEGIN { printf "%.6e\n", ((a < 0 ? -a : a) >= (b < 0 ? -b : b)) ? a : b }'; }
out_vddclk=$(larger "$rise_vddclk" "$fall_vddclk")
out_vdd=$(larger "$rise_vdd" "$fall_vdd")
}

# The model form runs three lanes: the oscillator in each mode, and the pump sweep, loads,
# divider, rail and clock pushing. They share no run, no preset and no file, so each run is
# the one the bench ran in order; the netlists that both oscillator lanes read are written
# first. The loop form has run the pump sweep and loads in its own lanes above.
if [ "$FORM" = model ]; then
  osc_split_netlist
  osc_held_netlist
  for mode in dual single; do
    lane "$mode" "$(printf "${mode}_%s," ref_code inv2 trims amps amp_exponent vctrls freqs push)" osc_mode "$mode"
  done
  lane blocks div_max,div_note,rail_settle,rail_slow,rail_gains,out_vddclk,out_vdd,fb_vddclk,fb_vdd blocks
  lanes_wait
  . ./lane_dual.vars
  . ./lane_single.vars
  . ./lane_blocks.vars
fi

# LOCK POINT
# The loop locks where the dual-core tuning at the reference code crosses 4.0 GHz, so the pump's
# currents and its charge at equal phase are read there
lock_v=$(awk -v vs="$dual_vctrls" -v fs="$dual_freqs" -v t=$TARGET_HZ 'BEGIN {
  n = split(vs, v, " "); split(fs, f, " ")
  for (k = 1; k < n; k++)
    if ((f[k] - t) * (f[k + 1] - t) <= 0 && f[k] != f[k + 1]) {
      printf "%.4f\n", v[k] + (v[k + 1] - v[k]) * (t - f[k]) / (f[k + 1] - f[k]); exit }
  exit 1 }') || {
  echo "model: the dual-core tuning at the reference code does not cross 4.0 GHz over $dual_vctrls V" >&2
  exit 1
}
echo "model: lock point at vctrl $lock_v V" >&2

# PUMP CURRENTS AND COMPLIANCE
stage pump_dc
pump_currents=""
for isel in 0 1 2 3; do
  pump_currents="$pump_currents $(awk -v park="$park" -v lock="$lock_v" '
    NR == 1 { for (k = 1; k <= NF; k++) column[$k] = k; next }
    { n++; vu[n] = $(column["v(vctrl_u)"]); iu[n] = -$(column["i(vmeas_u)"])
      vd[n] = $(column["v(vctrl_d)"]); id[n] = $(column["i(vmeas_d)"]) }
    function at(v, x, y,   k) {
      for (k = 1; k < n; k++)
        if ((x[k] - v) * (x[k + 1] - v) <= 0 && x[k] != x[k + 1])
          return y[k] + (y[k + 1] - y[k]) * (v - x[k]) / (x[k + 1] - x[k])
      return "none"
    }
    # first point past park, going up for up and down for dn, where the current drops to half
    function edge(x, y, half, step,   k, start) {
      for (k = 1; k <= n; k++) if ((step > 0 && x[k] >= park) || (step < 0 && x[k] <= park)) { start = k; if (step > 0) break }
      for (k = start; k >= 1 && k <= n; k += step)
        if (y[k] < half) return x[k - step] + (x[k] - x[k - step]) * (half - y[k - step]) / (y[k] - y[k - step])
      return "none"
    }
    END {
      if (n < 10 || !("v(vctrl_u)" in column) || !("i(vmeas_d)" in column)) { print "short or garbled sweep" > "/dev/stderr"; exit 1 }
      up = at(park, vu, iu); dn = at(park, vd, id)
      if (up == "none" || dn == "none" || up <= 0 || dn <= 0) { print "no pump current at park" > "/dev/stderr"; exit 1 }
      top = edge(vu, iu, up / 2, 1); bottom = edge(vd, id, dn / 2, -1)
      up = at(lock, vu, iu); dn = at(lock, vd, id)
      if (up == "none" || dn == "none" || up <= 0 || dn <= 0) { print "no pump current at the lock point" > "/dev/stderr"; exit 1 }
      if (top == "none" || bottom == "none") { print "no compliance end in the sweep" > "/dev/stderr"; exit 1 }
      printf "%.6e:%.6e:%.4f:%.4f", up, dn, bottom, top
    }' model_pump_dc_$isel.txt)" || { echo "pump sweep at isel $isel failed" >&2; exit 1; }
done
read icp_up icp_dn pump_vmin pump_vmax < <(printf '%s\n' $pump_currents | awk -F: '
  { up = up " " $1; dn = dn " " $2; if (NR == 1 || $3 > low) low = $3; if (NR == 1 || $4 < high) high = $4 }
  END { gsub(/^ /, "", up); gsub(/^ /, "", dn); gsub(/ /, ",", up); gsub(/ /, ",", dn); print up, dn, low, high }')
icp_up=${icp_up//,/ }
icp_dn=${icp_dn//,/ }

# FILTER, VCTRL LOAD AND PARK
stage loads
filter_r=$(printed model_park_filter.txt filter_r_ohm)
filter_c1=$(printed model_park_filter.txt filter_c1_f)
filter_c2=$(printed model_park_filter.txt filter_c2_f)
cvctrl=$(printed model_loads_cv.txt cvctrl_f)
park_v=$(printed model_park_op.txt park_v)
park_r=$(printed model_park_r.txt park_r_ohm)

# PUMP CHARGE, RESET PULSE AND LATE FLAG
stage pfd_and_zero
# One run with ref and fb driven as in the loop, so the PFD's pins see the loop's own edges.
# Seven reference cycles at equal phase come first. The charge of the last is referred to equal
# phase at the pins through Icp times the pins' skew, and the model takes what the current
# mismatch over the reset pulse does not already give. The last two cycles must agree within 5%
# or 0.2 fC. The reset pulse is the mean up and dn width over the last four, less half the pins'
# skew, by which one of the two starts early.
# With the late output in the PFD, fb then lags by 0.5 to 1.7 ns in 0.1 ns steps, and late_s is
# the reset pulse plus the lag at the pins half way between the last that leaves late clear and
# the first that sets it. The run stops where late rises. The lags first end at 1.1 ns, past the
# late lag of every corner, and the whole sweep runs only when late is still clear there. The
# short run is the start of the whole one, with the same edges, so it reads the same figures.
pfd_ports=$(awk 'tolower($1) == ".subckt" && $2 == "pfd" { print NF - 2 }' cells_and_corner.spice)
if [ "$pfd_ports" = 9 ]; then
  last_lags="1.1 1.7"
  late_fields=(LATE=late LATE_LOAD="xlate lo late hi 0 0 vdd vdd late_q sky130_fd_sc_hd__dfrtp_1" \
    LATE_VECTOR="v(late)" LATE_STOP="stop when v(late) > $(calc "$supply / 2") when time > 66n")
elif [ "$pfd_ports" = 8 ]; then
  last_lags=none
  late_fields=(LATE= LATE_LOAD= LATE_VECTOR= LATE_STOP=)
else
  echo "pfd has $pfd_ports ports, expected 8 or 9" >&2
  exit 1
fi
late_note="late_s from the PFD's late output, to within 50 ps"
for last_lag in $last_lags; do
  lags="0 0 0 0 0 0 0"
  fb_lags="0 0"
  if [ "$last_lag" != none ]; then
    lags="$lags $(awk -v last="$last_lag" 'BEGIN { for (k = 0; 0.5 + 0.1 * k <= last + 0.01; k++) printf "%.3f ", 0.5 + 0.1 * k }')"
    fb_lags=$(awk -v lags="$lags" 'BEGIN {
      n = split(lags, lag, " ")
      printf "0 0"
      for (k = 8; k <= n; k++) {
        t = 10 + 8 * (k - 1) + lag[k]
        printf " %.4fn 0 %.4fn {0.85 * vdd} %.4fn {0.85 * vdd} %.4fn 0", t, t + 0.03, t + 4, t + 4.03
      }
    }')
  fi
  cycles=$(echo $lags | wc -w)
  fill model_pump_zero.sp model_pump_zero.sp VSET="$lock_v" \
    CORES_SIDE="$(awk -v c="$cvctrl" 'BEGIN { printf "%.3f", sqrt(c / 2e-15) }')" \
    FB_LAGS="$fb_lags" STOP="$((cycles > 7 ? 8 * cycles + 8 : 63))n" "${late_fields[@]}"
  run_to_stop model_pump_zero.sp
  [ "$last_lag" != none ] || break

  # The PFD sees reference edge k at 10 + 8k ns and late samples about 1 ns later. The run stops
  # where late rises, so the cycle that set it is the one the last point lies in.
  late_lag=""
  if grep -q 'condition met: stop' model_pump_zero.log; then
    k=$(awk 'NR > 1 { t = $1 } END { print int((t - 10e-9) / 8e-9) }' model_pump_zero.txt)
    [ "$k" -gt 7 ] || { echo "late is already set at the shortest lag" >&2; exit 1; }
    late_lag=$(echo $lags | awk -v k="$k" '{ print ($k + $(k + 1)) / 2 }')
    break
  fi
  echo "model: late is still clear at an fb lag of $last_lag ns" >&2
done

zero_last=$(measure mean model_pump_zero.txt i_net --signals i_net --from 55e-9 --to 63e-9)
zero_before=$(measure mean model_pump_zero.txt i_net --signals i_net --from 47e-9 --to 55e-9)
awk -v a="$zero_before" -v b="$zero_last" 'BEGIN {
  d = (a - b) * 8e-9; if (d < 0) d = -d; m = b * 8e-9; if (m < 0) m = -m
  exit !(d <= 0.2e-15 || d <= 0.05 * m) }' || {
  echo "model: the pump's charge at equal phase is not settled: $zero_before then $zero_last A" >&2
  exit 1
}
pin_skew=$(measure delay model_pump_zero.txt delay_s --from-signal 'v(ref)' --to-signal 'v(fb)' \
  --level "$half" --from 47e-9 --to 63e-9)
widths=""
for pulse in up dn; do
  edges=$("$MEAS" edges model_pump_zero.txt --signal "v($pulse)" --level "$half" --from 29e-9 --to 61e-9)
  widths="$widths $(calc "$(osc_value "$edges" duty) * $(osc_value "$edges" period_s)")"
done
pfd_reset=$(echo $widths | awk -v skew="$pin_skew" '{ if (skew < 0) skew = -skew; printf "%.6e", ($1 + $2 - skew) / 2 }')
if [ "$pfd_ports" = 9 ]; then
  if [ -z "$late_lag" ]; then
    echo "late never sets for fb lags up to 1.7 ns" >&2
    exit 1
  fi
  late_s=$(calc "$late_lag * 1e-9 + $pin_skew + $pfd_reset")
else
  late_s=$LATE_FALLBACK
  late_note="late_s is a stand-in of 1 ns: the PFD in this netlist has no late output"
fi

# The model adds the mismatch over the reset pulse itself
pump_q_zero=$(awk -v i="$zero_last" -v skew="$pin_skew" -v up="$(echo $icp_up | awk '{ print $3 }')" \
  -v dn="$(echo $icp_dn | awk '{ print $3 }')" -v t="$pfd_reset" 'BEGIN {
  q = i * 8e-9 - (up + dn) / 2 * skew; printf "%.4e", q - (up - dn) * t }')
echo "model: pump charge at equal phase $pump_q_zero C beyond the mismatch (pins $pin_skew s apart)" >&2


# TABLE
stage table
# Rows both tables hold: the run's settings, then the pump, PFD, filter and loads
head_rows() {
  row corner "$SIGNOFF_CORNER"
  row vdd "$supply"
  row temp_c "$SIGNOFF_TEMP"
  row ref_hz $REF_HZ
  row ratio $RATIO
  row step_s "$(calc "1 / ($OSC_NOMINAL_HZ * $OSC_STEPS)")"
}
loop_rows() {
  row icp_up_a $icp_up
  row icp_dn_a $icp_dn
  row pump_vmin_v "$pump_vmin"
  row pump_vmax_v "$pump_vmax"
  row pfd_reset_s "$pfd_reset"
  row pump_q_zero_c "$pump_q_zero"
  row late_s "$late_s"
  row filter_r_ohm "$filter_r"
  row filter_c1_f "$filter_c1"
  row filter_c2_f "$filter_c2"
  row cvctrl_f "$cvctrl"
  row park_v "$park_v"
}

if [ "$FORM" = loop ]; then
  {
    echo "# Phase-step table at $SIGNOFF_CORNER, measured by benches/model.sh loop from the schematics"
    echo "# dual-core tuning at the loop's preset code $dual_ref_code, trim $trim"
  } > "$TABLE.new"
  head_rows
  row dual_ref_code "$dual_ref_code"
  row dual_vctrl_v $dual_vctrls
  row dual_freq_hz $dual_freqs
  loop_rows
  mv "$TABLE.new" "$TABLE"
  cat "$TABLE" >&2
  . "$ROOT/benches/loop_runs.sh"
  exit 0
fi

{
  echo "# Model table at $SIGNOFF_CORNER, measured by benches/model.sh from the schematics"
  echo "# $late_note"
  echo "# $div_note"
  echo "# MODE_push_hz_v is the oscillator's supply pushing at each tone_hz, summed over its supply"
  echo "# paths: the magnitude with the sign of the real part"
} > "$TABLE.new"
head_rows
for mode in dual single; do
  eval "ref_code=\$${mode}_ref_code inv2=\$${mode}_inv2 trims=\$${mode}_trims amps=\$${mode}_amps"
  eval "amp_exponent=\$${mode}_amp_exponent"
  eval "vctrls=\$${mode}_vctrls freqs=\$${mode}_freqs push=\$${mode}_push"
  row "${mode}_ref_code" "$ref_code"
  row "${mode}_vctrl_v" $vctrls
  row "${mode}_freq_hz" $freqs
  row "${mode}_bit_inv2" $inv2
  row "${mode}_trim" $trims
  row "${mode}_amp_v" $amps
  row "${mode}_amp_exponent" "$amp_exponent"
  row "${mode}_push_hz_v" $push
done
row amp_trip_v "$trip"
loop_rows
row park_r_ohm "$park_r"
row div_max_hz "$div_max"
row rail_settle_s "$rail_settle"
row rail_slow_settle_s "$rail_slow"
row tone_hz $tones
row rail_gain $rail_gains
row out_delay_vddclk_s_v "$out_vddclk"
row out_delay_vdd_s_v "$out_vdd"
row fb_delay_vddclk_s_v "$fb_vddclk"
row fb_delay_vdd_s_v "$fb_vdd"
mv "$TABLE.new" "$TABLE"
cat "$TABLE" >&2

if [ "${MODEL_TABLE_ONLY:-0}" = 1 ]; then
  echo "model: MODEL_TABLE_ONLY is set, so the loop model was not run" >&2
  exit 0
fi

# LOOP MODEL
stage model
# Its own cpu_s is passed on as model_cpu_s, because the bench prints cpu_s for itself
if [ ! -x "$ROOT/build/bin/aboc_model" ]; then
  echo "no $ROOT/build/bin/aboc_model: run make model" >&2
  exit 1
fi
"$ROOT/build/bin/aboc_model" "$TABLE" --trajectory step.txt > model_figures.txt || {
  echo "aboc_model failed on $SIGNOFF_DIR/$TABLE" >&2
  exit 1
}
awk '
  NF == 3 && $2 == "=" && $3 + 0 == $3 { print ($1 == "cpu_s" ? "model_cpu_s" : $1) " = " $3; next }
  { print "unreadable line from aboc_model: " $0 > "/dev/stderr"; bad = 1 }
  END { exit bad }' model_figures.txt
