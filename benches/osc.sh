#!/bin/bash
. benches/common.sh
. "$ROOT/benches/osc_lib.sh"
OSC_SAVE_WRITTEN=1

supply=$(awk -F= 'tolower($1) == ".param vdd" { print $2 + 0 }' cells_and_corner.spice | tail -1)
if [ -z "$supply" ]; then
  echo "no .param vdd in the corner header" >&2
  exit 1
fi
park=$(awk -v v="$supply" 'BEGIN { print v / 2 }')
trip=$(awk -v v="$supply" 'BEGIN { printf "%.4f", 0.74 * v }')
vctrl_low=0.4
vctrl_high=1.4
band_low=3.9e9
band_high=4.1e9
trim_start=10
range_margin_share=0.25      # of the larger 50/200 shift at the code's own ends
declare -A gain_freq=()
: > osc_cpu.txt
printf '| corner | mode | code | trim | amplitude (V) | amplitude at trim + 1 (V) |\n|---|---|---|---|---|---|\n' > osc_trim.md

# calc EXPRESSION: awk arithmetic with 6 significant digits kept for figures
calc() {
  awk "BEGIN { printf \"%.6g\", $1 }"
}

# DEVICE VOLTAGE
# Largest difference over the terminal pairs of every MOSFET and varactor of the oscillator
# level and over the listed node pairs across its tanks and MIM couplings, in a run's settled
# windows. The runs read here keep every device terminal (OSC_DEVICES=1). vdev_of prints the
# figure, the device and the pair.
vdev_listed() {
  local tank core
  for tank in "v(ap) v(an)" "v(xvco.bp) v(xvco.bn)"; do
    set -- $tank
    echo "$1 $2"
    for core in "$1" "$2"; do
      echo "$core 0"; echo "$core v(vdd)"; echo "$core v(vctrl)"
    done
  done
  echo "v(ap) v(xvco.bp)"; echo "v(an) v(xvco.bn)"
  for core in a b; do
    tank=$([ $core = a ] && echo "v(ap) v(an)" || echo "v(xvco.bp) v(xvco.bn)")
    set -- $tank
    echo "$1 v(xvco.xcore_$core.top)"; echo "$2 v(xvco.xcore_$core.top)"
    echo "v(vdd) v(xvco.xcore_$core.top)"
  done
  for slice in 1 2 3; do
    echo "v(xvco.xcore_a.vp$slice) v(vctrl)"; echo "v(ap) v(xvco.xcore_a.vp$slice)"
  done
  echo "v(vdd) v(xvco.xcore_a.pbias)"; echo "v(xvco.xcore_a.top) v(xvco.xcore_a.pbias)"
  echo "v(xvco.xbank_a.xp5) 0"; echo "v(xvco.xbank_a.xp5) v(vdd)"
  echo "v(xvco.xbank_a.xp5) v(xvco.xbank_a.xn5)"; echo "v(ap) v(xvco.xbank_a.xp5)"
  echo "v(xvco.xbank_a.xp0) 0"; echo "v(xvco.xbank_a.xp0) v(vdd)"
}
vdev_of() {
  { vdev_listed | awk '{ print $1, $2, "listed" }'; cat osc_device_pairs.txt; } |
    osc_vdev "$1.dat" "$(osc_settled_from "$1")"
}

# mode_pushing: the supply paths of the mode that mode_bench runs, as one of its lanes
mode_pushing() {
  # SUPPLY PUSHING BY PATH AND TONE FREQUENCY (R3-6, R3-13)
  # Each path's static figure is the sum's own value at 1 Hz
  stage pushing
  osc_push_static "path_$mode" "$code" "$dual" "$park" "$trim" > "push_${mode}.static"
  core_gain=$(osc_core_gain "park_${mode}_$code" "above_${mode}_$code")
  osc_push_transfer "transfer_$mode" "$code" "$dual" "$park" "$trim" "park_${mode}_$code"
  osc_push_sum "push_${mode}.static" "transfer_$mode.transfer" "$(osc_tones)" "$core_gain" > "push_${mode}.tones"
  osc_push_sum "push_${mode}.static" "transfer_$mode.transfer" 1 "$core_gain" > "push_${mode}.dc"
  osc_push_sum "push_${mode}.static" "transfer_$mode.transfer" "$OSC_TONE_HZ" "$core_gain" > "push_${mode}.check"
  push=$(calc "$(osc_push_worst "push_${mode}.tones") / 1e6")
  echo "$mode readings by path (PATH Hz/V A/V V/V): $(tr '\n' ' ' < "push_${mode}.static")" >&2
  echo "$mode core: $core_gain (Hz/A, ohm)" >&2
  echo "$mode pushing by tone (Hz, then re and im of the sum, tail, ladder, cores and bias in Hz/V):" >&2
  cat "push_${mode}.tones" >&2
  eval "$(awk -v m="$mode" -v paths="$OSC_PATHS" '{ n = split(paths, p, " ")
    for (k = 1; k <= n; k++) printf "%s_static_%s=%.6g\n", m, p[k], $(2 + 2 * k) / 1e6 }' "push_${mode}.dc")"
}

# mode_tone: the tone check's transient, in dual-core mode
# One transient with the tone on every path confirms the sum at the tone's frequency. It
# runs in dual-core mode only, because it is the bench's longest run. It starts from the end
# of the detector's hold at the final trim, because from a short run the servo's settling at
# ss_hot moved the carrier by 0.5 MHz over a period and the first two periods disagreed.
mode_tone() {
  stage "tone check"
  osc_push_tone "tone_$mode" "$code" "$dual" "$park" "$trim" "ramp_${mode}_hold_$trim.held" > "tone_$mode.fm"
}

# mode_tuning: gain, range and device voltage of the mode
mode_tuning() {
  # GAIN AT PARK AND AT THE WINDOW ENDS
  # Slopes over 0.25 V: the lower end, around park, and the upper end
  stage gain
  for point in 0.4 0.65 1.15 1.4; do
    gain_freq[$point]=$(osc_freq "gain_${mode}_$point" "$code" "$dual" "$point" "$trim" 50)
  done
  kvco_park=$(calc "(${gain_freq[1.15]} - ${gain_freq[0.65]}) / 0.5 / 1e6")
  kvco_low=$(calc "(${gain_freq[0.65]} - ${gain_freq[0.4]}) / 0.25 / 1e6")
  kvco_high=$(calc "(${gain_freq[1.4]} - ${gain_freq[1.15]}) / 0.25 / 1e6")
  kvco_spread=$(calc "$(printf '%s\n' "$kvco_park" "$kvco_low" "$kvco_high" | sort -g | tail -1) / $(printf '%s\n' "$kvco_park" "$kvco_low" "$kvco_high" | sort -g | head -1)")

  # RANGE AT 200 STEPS A CYCLE (DR-10)
  # The code's own ends run first at 200 steps. The other codes are walked at 50 steps, down
  # until the top of a code's reach passes the band and up until the bottom does, and each end
  # is estimated at 200 steps from the code's own 50/200 ratio, scaled with the square of the
  # frequency as the trapezoidal rule's error is. An end runs at 200 steps where its estimate
  # lies within the margin of the band's edge, and both ends of a pair where its estimated
  # overlap less the two margins could lie under the least overlap read at 200 steps. Every
  # range figure comes from 200-step runs. The code's own ends settle as every other run does,
  # because the device voltage and the 50/200 figure read them; the walk and the other ends go
  # on by a window until they settle.
  stage range
  declare -A reach_low=() reach_high=() walk_low=() walk_high=() walk_error=()
  reach_point() {
    local vctrl=$vctrl_low estimate
    local -n reach=reach_$2
    [ "$2" = low ] || vctrl=$vctrl_high
    [ -z "${reach[$1]:-}" ] || return 0
    [ "$1" = "$code" ] || estimate=$(end_at "$1" "$2")
    reach[$1]=$(OSC_RESUME=$([ "$1" = "$code" ] && echo 0 || echo 1) OSC_DEVICES=$([ "$1" = "$code" ] && echo 1 || echo 0) \
      osc_freq "range_${mode}_${1}_$2" "$1" "$dual" "$vctrl" "$trim" 200)
    echo "$mode code $1 $2 end: ${reach[$1]} Hz at 200 steps${estimate:+, estimated $estimate Hz}" >&2
  }
  walk_point() {
    [ -z "${walk_low[$1]:-}" ] || return 0
    walk_low[$1]=$(OSC_RESUME=1 osc_freq "walk_${mode}_${1}_low" "$1" "$dual" "$vctrl_low" "$trim" 50)
    walk_high[$1]=$(OSC_RESUME=1 osc_freq "walk_${mode}_${1}_high" "$1" "$dual" "$vctrl_high" "$trim" 50)
    echo "$mode code $1: ${walk_low[$1]} to ${walk_high[$1]} Hz at 50 steps" >&2
  }
  # end_at CODE END: the end at 200 steps, as run or else as estimated from the walk
  end_at() {
    local -n reach=reach_$2 walk=walk_$2
    if [ -n "${reach[$1]:-}" ]; then echo "${reach[$1]}"; return; fi
    awk -v f="${walk[$1]}" -v f0="${walk[$code]}" -v e="${walk_error[$2]}" \
      'BEGIN { printf "%.9g", f / (1 + e * (f / f0) ^ 2) }'
  }
  margin_of() {
    local -n reach=reach_$2
    if [ -n "${reach[$1]:-}" ]; then echo 0; else echo "$range_margin"; fi
  }

  reach_point "$code" low
  reach_point "$code" high
  walk_point "$code"
  walk_error[low]=$(calc "${walk_low[$code]} / ${reach_low[$code]} - 1")
  walk_error[high]=$(calc "${walk_high[$code]} / ${reach_high[$code]} - 1")
  range_margin=$(awk -v a="${reach_low[$code]}" -v b="${walk_low[$code]}" -v c="${reach_high[$code]}" \
    -v d="${walk_high[$code]}" -v k=$range_margin_share 'BEGIN { a -= b; c -= d; if (a < 0) a = -a; if (c < 0) c = -c
      printf "%.6g", k * (a > c ? a : c) }')
  echo "$mode: 50/200 steps less 1 ${walk_error[low]} at $vctrl_low V and ${walk_error[high]} at $vctrl_high V, margin $range_margin Hz" >&2

  first=$code
  while [ "$first" -gt 0 ] && ! awk -v f="${reach_high[$first]:-0}" -v b=$band_high 'BEGIN { exit !(f >= b) }'; do
    first=$((first - 1))
    walk_point "$first"
    if awk -v f="$(end_at "$first" high)" -v b=$band_high -v m="$range_margin" 'BEGIN { exit !(f >= b - m) }'; then
      reach_point "$first" high
    fi
  done
  last=$code
  while [ "$last" -lt 63 ] && ! awk -v f="${reach_low[$last]:-1e99}" -v b=$band_low 'BEGIN { exit !(f <= b) }'; do
    last=$((last + 1))
    walk_point "$last"
    if awk -v f="$(end_at "$last" low)" -v b=$band_low -v m="$range_margin" 'BEGIN { exit !(f <= b + m) }'; then
      reach_point "$last" low
    fi
  done
  reach_point "$first" high
  reach_point "$last" low

  # The band is unbroken while each code's reach overlaps the next code's
  while :; do
    overlap=""
    for ((index = first; index < last; index++)); do
      [ -n "${reach_low[$index]:-}" ] && [ -n "${reach_high[$((index + 1))]:-}" ] || continue
      gap=$(calc "(${reach_high[$((index + 1))]} - ${reach_low[$index]}) / 1e6")
      if [ -z "$overlap" ] || awk -v g="$gap" -v o="$overlap" 'BEGIN { exit !(g < o) }'; then
        overlap=$gap
      fi
    done
    pair=""
    nearest=""
    for ((index = first; index < last; index++)); do
      [ -z "${reach_low[$index]:-}" ] || [ -z "${reach_high[$((index + 1))]:-}" ] || continue
      gap=$(calc "($(end_at $((index + 1)) high) - $(end_at "$index" low)) / 1e6")
      bound=$(calc "$gap - ($(margin_of $((index + 1)) high) + $(margin_of "$index" low)) / 1e6")
      [ -z "$overlap" ] || awk -v g="$bound" -v o="$overlap" 'BEGIN { exit !(g < o) }' || continue
      if [ -z "$nearest" ] || awk -v g="$gap" -v o="$nearest" 'BEGIN { exit !(g < o) }'; then
        pair=$index
        nearest=$gap
      fi
    done
    [ -n "$pair" ] || break
    reach_point "$pair" low
    reach_point $((pair + 1)) high
  done
  [ -n "$overlap" ] || overlap=0
  low_ghz=$(calc "${reach_low[$last]} / 1e9")
  high_ghz=$(calc "${reach_high[$first]} / 1e9")

  # DEVICE VOLTAGE AT THE HIGHEST CODE THE RAMP APPLIES (R3-4)
  # At the first code that trips the detector, at park, and at the final code over the range
  stage "device voltage"
  OSC_DEVICES=1 OSC_RESUME=1 osc_run "vdev_${mode}_$code" "$code" "$dual" "$park" "$highest" 200
  vdev_mode=0
  for name in "vdev_${mode}_$code" "range_${mode}_${code}_low" "range_${mode}_${code}_high"; do
    read vdev device pair < <(vdev_of "$name") && [ -n "$pair" ] ||
      { echo "no device voltage from $name" >&2; exit 1; }
    echo "$mode device voltage in $name: $vdev V, $device, $pair" >&2
    vdev_mode=$(calc "($vdev > $vdev_mode) ? $vdev : $vdev_mode")
  done

  # TRAP STEP CHECK (DR-10)
  if [ "$dual" = 1 ]; then
    ppm=$(calc "(${gain_freq[0.4]} - ${reach_low[$code]}) / ${reach_low[$code]} * 1e6")
  fi
}

# mode_bench DUAL: every figure of one mode, left in MODE_* variables and, for dual-core, in
# the variables of the figures read in that mode alone
mode_bench() {
  local dual=$1 mode
  mode=$([ "$dual" = 1 ] && echo dual || echo single)

  # CODE AND TRIM AT PARK
  # Trim again after the search, because R_p of the tank follows the code (DR-8), then
  # check the neighbouring code at the new trim, and trim again if it moves. The ideal trip
  # only guides the trim search, so the detector's ramp below starts next to its answer.
  stage "code and trim"
  code=$(osc_find_code "$dual" 4.0e9 "$park" "$trim_start")
  trim=$(osc_trim_search "$dual" "$code" "$park" "$trip" "$trim_start")
  freq_park=$(osc_freq "park_${mode}_$code" "$code" "$dual" "$park" "$trim" 50)
  neighbour=$(awk -v f="$freq_park" -v c="$code" 'BEGIN { print (f > 4.0e9) ? c + 1 : c - 1 }')
  if [ "$neighbour" -ge 0 ] && [ "$neighbour" -le 63 ]; then
    freq_next=$(osc_freq "park_${mode}_$neighbour" "$neighbour" "$dual" "$park" "$trim" 50)
    if awk -v a="$freq_next" -v b="$freq_park" 'BEGIN { d = a - 4.0e9; e = b - 4.0e9; exit !(d * d < e * e) }'; then
      code=$neighbour
      trim=$(osc_trim_search "$dual" "$code" "$park" "$trip" "$trim")
    fi
  fi

  # TRIM AS THE DETECTOR DECIDES IT (R3-4)
  # In dual-core mode the detector trips at or above the ideal trip at every corner, so the
  # ramp starts one code above the search's answer, where it reads the final trim or the one
  # above it. In fallback it trips up to 40 mV lower (ss_hot), and the ramp starts at the answer.
  stage detector
  ramp_start=$trim
  [ "$dual" != 1 ] || ramp_start=$((trim < 31 ? trim + 1 : 31))
  trim=$(osc_trim_ramp "ramp_$mode" "$code" "$dual" "$park" "$ramp_start" "$supply")
  highest=$((trim < 31 ? trim + 1 : 31))
  freq_park=$(osc_freq "park_${mode}_$code" "$code" "$dual" "$park" "$trim" 50)
  amplitude=$(osc_amp "park_${mode}_$code")
  freq_above=$(osc_freq "above_${mode}_$code" "$code" "$dual" "$park" "$highest" 50)
  amplitude_above=$(osc_amp "above_${mode}_$code")
  trim_step=$(calc "($freq_above - $freq_park) / 1e6")
  echo "$mode: code $code trim $trim amplitude $amplitude V at $freq_park Hz" >&2
  printf '| %s | %s | %s | %s | %s | %s |\n' "$SIGNOFF_CORNER" "$mode" "$code" "$trim" "$amplitude" \
    "$amplitude_above" > "osc_trim_$mode.md"

  # POWER OF THE CORES
  if [ "$dual" = 1 ]; then
    output=$("$MEAS" power "park_${mode}_$code.dat" --voltage 'v(vdd)' --current 'i_osc' \
      --from "$(osc_settled_from "park_${mode}_$code")")
    power_dual=$(calc "$(osc_value "$output" power_w) * 1000")
  fi

  # LANES OF THE MODE
  # The supply-path runs keep presets of their own and the tone check starts from the
  # detector's hold, so neither shares a preset with the tuning runs
  lane "${mode}_push" "push,$(for path in $OSC_PATHS; do printf '%s_static_%s,' "$mode" "$path"; done)" mode_pushing
  [ "$dual" != 1 ] || lane "${mode}_tone" "" mode_tone
  lane "${mode}_tuning" "kvco_park,kvco_low,kvco_high,kvco_spread,low_ghz,high_ghz,overlap,vdev_mode$([ "$dual" != 1 ] || echo ,ppm)" mode_tuning
  lanes_wait
  . "./lane_${mode}_push.vars"
  . "./lane_${mode}_tuning.vars"

  # TONE CHECK AGAINST THE SUM
  stage pushing
  if [ "$dual" = 1 ]; then
    read tone_re tone_im < "tone_$mode.fm"
    read tone_hz sum_re sum_im rest < "push_${mode}.check"
    echo "$mode tone check at $OSC_TONE_HZ Hz: transient $tone_re $tone_im, sum of the paths $sum_re $sum_im (Hz/V)" >&2
    tone=$(calc "($tone_re < 0 ? -1 : 1) * sqrt(($tone_re) ^ 2 + ($tone_im) ^ 2) / 1e6")
    tone_ratio=$(calc "sqrt(($tone_re) ^ 2 + ($tone_im) ^ 2) / sqrt(($sum_re) ^ 2 + ($sum_im) ^ 2)")
    tone_error=$(calc "100 * sqrt(($sum_re - ($tone_re)) ^ 2 + ($sum_im - ($tone_im)) ^ 2) / sqrt(($tone_re) ^ 2 + ($tone_im) ^ 2)")
  fi

  # LADDER TAPS AND THEIR MIRROR (R3-2)
  # Settled levels at the 4.0 GHz code, and the top tap's mirror: V_DS less its saturation
  # voltage at the operating point
  if [ "$dual" = 1 ]; then
    for node in $OSC_LADDER_TAPS; do
      output=$("$MEAS" mean "park_${mode}_$code.dat" --signals "v(xvco.xcore_a.$node)" \
        --from "$(osc_settled_from "park_${mode}_$code")")
      eval "tap_$node=\$(osc_value \"\$output\" 'v(xvco.xcore_a.$node)')"
    done
    eval "top_tap=\$tap_${OSC_LADDER_TAPS##* }"
    margin=$(awk -v v="$supply" -v t="$top_tap" '$1 == "mirror_vdsat" { m = v - t - $2; found = 1 }
      END { if (!found) exit 1; printf "%.4f\n", m }' "transfer_$mode.mirror") ||
      { echo "no mirror reading in transfer_$mode.mirror" >&2; exit 1; }
    dual_code=$code
    dual_park=$freq_park
  fi

  eval "${mode}_code=\$code ${mode}_trim=\$trim ${mode}_amp=\$amplitude"
  eval "${mode}_low=\$low_ghz ${mode}_high=\$high_ghz ${mode}_overlap=\$overlap"
  eval "${mode}_kvco=\$kvco_park ${mode}_kvco_low=\$kvco_low ${mode}_kvco_high=\$kvco_high ${mode}_push=\$push"
  eval "${mode}_kvco_spread=\$kvco_spread ${mode}_trim_step=\$trim_step"
  eval "${mode}_vdev=\$vdev_mode"
}

# The two modes run side by side, each in a lane with lanes of its own: they share no run, no
# preset and no file, so each run is the one the bench ran in order. The device list and the
# netlist with the tails brought out are written first, because every lane reads them.
osc_devices
osc_device_pairs < osc_devices.txt > osc_device_pairs.txt
osc_held_netlist
mode_vars() {
  local mode=$1 name
  for name in code trim amp low high overlap kvco kvco_low kvco_high push kvco_spread trim_step vdev; do
    printf '%s_%s,' "$mode" "$name"
  done
  for name in $OSC_PATHS; do printf '%s_static_%s,' "$mode" "$name"; done
}
dual_only="dual_park,power_dual,margin,tone,tone_ratio,tone_error,ppm"
for node in $OSC_LADDER_TAPS; do dual_only="$dual_only,tap_$node"; done
lane dual "$(mode_vars dual)$dual_only" mode_bench 1
lane single "$(mode_vars single)" mode_bench 0
lanes_wait
. ./lane_dual.vars
. ./lane_single.vars
cat osc_trim_dual.md osc_trim_single.md >> osc_trim.md
vdev_max=$(calc "($dual_vdev > $single_vdev) ? $dual_vdev : $single_vdev")

# MODE STEP (DR-1)
# Fallback at the dual-core code, core B shorted, same trim as dual-core
stage "mode step"
step_freq=$(osc_freq "mode_step" "$dual_code" 0 "$park" "$dual_trim" 50)
mode_step=$(calc "($step_freq - $dual_park) / $dual_park * 100")

stage report
osc_cpu_report

figure dual_code_4g "$dual_code"
figure single_code_4g "$single_code"
figure dual_trim_code "$dual_trim"
figure single_trim_code "$single_trim"
figure dual_low_ghz "$dual_low"
figure dual_high_ghz "$dual_high"
figure dual_overlap_mhz "$dual_overlap"
figure single_low_ghz "$single_low"
figure single_high_ghz "$single_high"
figure single_overlap_mhz "$single_overlap"
figure vdev_max_v "$vdev_max"
figure vdev_dual_v "$dual_vdev"
figure vdev_single_v "$single_vdev"
figure mode_step_pct "$mode_step"
figure kvco_dual_mhz_v "$dual_kvco"
figure kvco_dual_low_mhz_v "$dual_kvco_low"
figure kvco_dual_high_mhz_v "$dual_kvco_high"
figure kvco_single_mhz_v "$single_kvco"
figure kvco_single_low_mhz_v "$single_kvco_low"
figure kvco_single_high_mhz_v "$single_kvco_high"
figure kvco_dual_spread "$dual_kvco_spread"
figure kvco_single_spread "$single_kvco_spread"
figure push_dual_mhz_v "$dual_push"
figure push_single_mhz_v "$single_push"
for mode in dual single; do
  for path in $OSC_PATHS; do
    eval "figure push_${mode}_${path}_static_mhz_v \"\$${mode}_static_$path\""
  done
done
for node in $OSC_LADDER_TAPS; do
  eval "figure ${node}_v \"\$tap_$node\""
done
figure ladder_mirror_margin_v "$margin"
figure push_dual_tone_mhz_v "$tone"
figure push_tone_ratio "$tone_ratio"
figure push_tone_error_pct "$tone_error"
figure trim_step_dual_mhz "$dual_trim_step"
figure trim_step_single_mhz "$single_trim_step"
figure amp_dual_v "$dual_amp"
figure amp_single_v "$single_amp"
figure power_dual_mw "$power_dual"
figure f50_vs_200_ppm "$ppm"
