#!/bin/bash
. benches/common.sh

WINDOW_V="0.45 0.9 1.35"          # vctrl points of the lock window (R3-3)
NOMINAL_V=0.9
NOMINAL_ISEL=2                    # isel 10, the setting the filter was sized for
SETTLE_CYCLES=2                   # cycles read at each step; the two must agree
CHARGE_TOL=0.2e-15                # or 2% of the charge
FIRST_LAG=0.5e-9

# A mismatch sample is judged on the dual-core spur alone, its only sampled row, so a sample run
# leaves out the static sweep, the error steps, the late flag, the start stage and the fallback's
# spur, and runs equal phase at the dual-core setting only
if grep -q 'MC_MM_SWITCH=1' cells_and_corner.spice; then
  SAMPLE=1
  echo "mismatch sample: dual-core spur and what it needs only" >&2
else
  SAMPLE=0
fi

for cell in pfd cp lpf bias_beta vco_core coil mode_sw; do
  if ! grep -qi "^\.subckt $cell " cells_and_corner.spice; then
    echo "cell $cell is missing from the netlist" >&2
    exit 1
  fi
done

ns() { awk -v t="$1" 'BEGIN { printf "%.6e", t * 1e-9 }'; }

# STATIC CURRENTS
# A sample's only row is the spur, which needs no static current
stage static
if [ "$SAMPLE" = 0 ]; then
# Up held on and dn held on sweep vctrl at each setting in 0.1 V steps, because every point of
# the servo and trim loops needs gmin stepping; the mismatch is the largest |Iup - Idn| over
# their mean from 0.4 to 1.4 V, each side read at its own pin voltage. Up's pin sits above vset
# and dn's below it, by less than 0.2 V, so up sweeps vset from 0.2 to 1.4 V and dn from 0.4 to
# 1.6 V.
fill pump_dc.sp pump_dc_up.sp VDD="$SIGNOFF_VDD" UP=hi DN=lo FROM=0.2 TO=1.4 OUT=pump_dc_up
fill pump_dc.sp pump_dc_dn.sp VDD="$SIGNOFF_VDD" UP=lo DN=hi FROM=0.4 TO=1.6 OUT=pump_dc_dn
run_spice pump_dc_up.sp
run_spice pump_dc_dn.sp
for isel in 0 1 2 3; do
  awk -v isel=$isel '
    FNR == 1 { next }
    NF < 3 { bad = 1; next }
    FILENAME == ARGV[1] { nu++; vu[nu] = $2; iu[nu] = -$3; next }
    { nd++; vd[nd] = $2; id[nd] = $3 }
    function at(v, x, y, n,   k) {
      for (k = 1; k < n; k++)
        if ((x[k] - v) * (x[k + 1] - v) <= 0 && x[k] != x[k + 1])
          return y[k] + (y[k + 1] - y[k]) * (v - x[k]) / (x[k + 1] - x[k])
      return "nan"
    }
    END {
      if (bad || nu < 11 || nd < 11) { print "short or garbled pump_dc_up_" isel ".txt or pump_dc_dn_" isel ".txt" > "/dev/stderr"; exit 1 }
      worst = -1
      for (step = 0; step <= 10; step++) {
        v = 0.4 + 0.1 * step
        up = at(v, vu, iu, nu); dn = at(v, vd, id, nd)
        if (up == "nan" || dn == "nan") { print "no point at " v " V" > "/dev/stderr"; exit 1 }
        if (up <= 0 || dn <= 0) { print "pump current has the wrong sign at " v " V" > "/dev/stderr"; exit 1 }
        mm = 200 * (up - dn) / (up + dn); if (mm < 0) mm = -mm
        if (mm > worst) { worst = mm; where = v }
        if (step == 5) { up09 = up; dn09 = dn }
      }
      printf "%d %.6g %.6g %.6g %s\n", isel, up09 * 1e6, dn09 * 1e6, worst, where
    }' pump_dc_up_$isel.txt pump_dc_dn_$isel.txt >> pump_dc.fig
done
awk '{ printf "pump at isel %d: up %.2f uA, dn %.2f uA at 0.9 V, mismatch %.3f%% worst at %s V\n", $1, $2, $3, $4, $5 }' pump_dc.fig >&2
read icp_up icp_dn <<< "$(awk -v s=$NOMINAL_ISEL '$1 == s { print $2, $3 }' pump_dc.fig)"
figure icp_up_ua "$icp_up"
figure icp_dn_ua "$icp_dn"
figure mismatch_max_pct "$(awk 'BEGIN { w = -1 } $4 > w { w = $4 } END { print w }' pump_dc.fig)"
fi

# SMALL-SIGNAL LOADS
stage loads
# C_vctrl of both cores and the idle pump at 10 MHz; C1, R and C2 of the filter at the zero
fill pump_ac.sp pump_ac.sp VSET="$NOMINAL_V"
run_spice pump_ac.sp
val() { awk -v k="$1" '$1 == k && $2 == "=" { print $3 }' pump_ac.log | tail -1; }
cv_all=$(val cv_all); cv_pump=$(val cv_pump); c1=$(val c1); rzero=$(val rzero); c2=$(val c2)
cv_all_first=$(val cv_all_first); cv_pump_first=$(val cv_pump_first)
for v in "$cv_all" "$cv_pump" "$c1" "$rzero" "$c2" "$cv_all_first" "$cv_pump_first"; do
  [ -n "$v" ] || { echo "no small-signal result in pump_ac.log" >&2; exit 1; }
done
# the loads after 10 and 20 us of the operating point's transient must agree within 0.1%
awk -v a="$cv_all_first" -v b="$cv_all" -v c="$cv_pump_first" -v d="$cv_pump" 'BEGIN {
    off = (a - b) / b; if (off < 0) off = -off; worst = off
    off = (c - d) / d; if (off < 0) off = -off; if (off > worst) worst = off
    exit !(b > 0 && d > 0 && worst <= 1e-3) }' || {
  echo "vctrl load not settled: $cv_all_first then $cv_all F, pump $cv_pump_first then $cv_pump F" >&2; exit 1; }
echo "filter at this corner: R $rzero ohm, C1 $c1 F, C2 $c2 F" >&2
figure cvctrl_pf "$(calc "$cv_all * 1e12")"
figure cvctrl_pump_pf "$(calc "$cv_pump * 1e12")"
figure filter_ratio "$(calc "$c1 / ($c2 + $cv_all)")"
[ "$SAMPLE" = 1 ] || figure icp_r_v "$(calc "($icp_up + $icp_dn) / 2 * 1e-6 * $rzero")"
cv_side=$(calc "sqrt($cv_all / 2e-15)")

# OSCILLATOR GAIN OVER THE WINDOW
stage oscillator
# The code nearest 4.0 GHz at park, then vctrl 0.35 and 1.45 V; 0.45 V takes the slope below
# park, 1.35 V the slope above it and 0.9 V the larger of the two. Each mode then gets the isel
# whose Icp*Kvco at 0.9 V is nearest 200 uA times 100 MHz/V, the product the filter was sized for.
# The oscillator runs keep only the vectors their records hold, as in the oscillator bench
OSC_SAVE_WRITTEN=1
. "$ROOT/benches/osc_lib.sh"
park=$(calc "$SIGNOFF_VDD / 2")
trim=20
modes="dual single"
[ "$SAMPLE" = 0 ] || modes=dual
for mode in $modes; do
  dual=$([ "$mode" = dual ] && echo 1 || echo 0)
  code=$(osc_find_code "$dual" 4.0e9 "$park" "$trim")
  freqs=""
  for point in 0.35 "$park" 1.45; do
    freqs="$freqs $(osc_freq "kvco_${mode}_$point" "$code" "$dual" "$point" "$trim" 50)"
  done
  kvco=$(echo $freqs | awk -v park="$park" '{
    low = ($2 - $1) / (park - 0.35); high = ($3 - $2) / (1.45 - park)
    if (low < 0) low = -low; if (high < 0) high = -high
    printf "%.5g %.5g %.5g", low, (low > high ? low : high), high }')
  isel=$(echo $kvco | awk '{
    best = 0; err = 1e30
    for (c = 0; c < 4; c++) {
      e = (2 + c) * 50e-6 * $2 - 200e-6 * 100e6; if (e < 0) e = -e
      if (e < err) { err = e; best = c }
    }
    print best }')
  echo "$mode: code $code, Kvco $kvco Hz/V at vctrl $WINDOW_V, isel $isel at park" >&2
  eval "kvco_$mode=\"\$kvco\" isel_$mode=\$isel"
done

# PHASE RUNS
# One run for each window point and setting, so no setting changes inside a run. Each step holds
# an fb error for SETTLE_CYCLES + 1 reference cycles; the charge of each of the last two is the
# mean pump current over the cycle around its edge, and the two must agree. The charge at equal phase,
# the reset pulse, the skew and the 125 MHz content of the pump current come from the
# equal-phase steps; the gain from the +-0.1 ns steps at the lowest and highest setting. At the
# nominal point and setting the run goes on through the table's errors, then the late flag's
# errors, each held for one cycle and read 5.5 ns after its reference edge. Every edge rewrites
# the flag's sampling flip-flops, so the flag holds the verdict on the last cycle alone; a second
# cycle read the same level at tt. A positive error is feedback later than reference.
stage phase
TABLE_ERRORS="-0.3 -0.005 0.005 0.3"
LATE_ERRORS="1.5 0.5 -1.5 -0.5"
vhalf=$(calc "$SIGNOFF_VDD / 2")
: > pump_steps.txt
if [ "$SAMPLE" = 1 ]; then settings=$isel_dual; else settings="0 1 2 3"; fi
for vset in $WINDOW_V; do
  for isel in $settings; do
    steps="0"
    if [ "$SAMPLE" = 0 ] && { [ "$isel" = 0 ] || [ "$isel" = 3 ]; }; then
      steps="$steps 0.1 -0.1"
    fi
    if [ "$SAMPLE" = 0 ] && [ "$vset" = "$NOMINAL_V" ] && [ "$isel" = "$NOMINAL_ISEL" ]; then
      steps="$steps $TABLE_ERRORS"
      for e in $LATE_ERRORS; do steps="$steps $e:late"; done
    fi
    name=pump_phase_${vset}_$isel
    awk -v steps="$steps" -v settle=$SETTLE_CYCLES -v vset="$vset" -v isel=$isel -v name="$name" 'BEGIN {
      n = split(steps, step, " "); cycle = 0; fb = "0 0"
      for (g = 1; g <= n; g++) {
        split(step[g], part, ":"); e = part[1]
        count = (part[2] == "late" ? 1 : settle + 1)
        for (c = 0; c < count; c++) {
          t = 8 * cycle + e
          fb = fb sprintf(" %.4fn 0 %.4fn {vdd} %.4fn {vdd} %.4fn 0", t + 2, t + 2.04, t + 4, t + 4.04)
          if (c >= count - settle) {
            # window around the edge at 4 + 8 cycle + e
            printf "%s %s %s %s %d %.4f %.4f\n", vset, isel, e, (part[2] == "late" ? "late" : "-"), c - (count - settle), 8 * cycle + 0.3 + e / 2, 8 * cycle + 8.3 + e / 2 > (name ".windows")
            end = 8 * cycle + 8.3 + e / 2
            if (part[2] == "late") end = 8 * cycle + 9.5
            if (end > last) last = end
          }
          cycle++
        }
      }
      print fb > (name ".fb")
      # the run ends half a nanosecond after the last window or late reading
      printf "%.4fn\n", last + 0.5 > (name ".stop")
    }'
    fill pump_phase.sp $name.sp VSET="$vset" FB_PWL="$(cat $name.fb)" S1_PWL="0 {$((isel >> 1))*vdd} 1 {$((isel >> 1))*vdd}" \
      S0_PWL="0 {$((isel & 1))*vdd} 1 {$((isel & 1))*vdd}" STOP="$(cat $name.stop)" OUT="$name.txt"
    run_spice $name.sp
    [ -s $name.txt ] || { echo "ngspice wrote no $name.txt" >&2; exit 1; }

    while read -r v s e kind index from to; do
      window="--from $(ns "$from") --to $(ns "$to")"
      charge=$(measure mean $name.txt 'i(vsense)' --signals 'i(vsense)' $window)
      charge=$(calc "$charge * 8e-9")
      line="$v $s $e $kind $index $charge"
      if [ "$kind" = late ] && [ "$index" = 1 ]; then
        # late is read 5.5 ns after the edge, 0.1 ns wide
        at=$(calc "$from + 3.7 - $e / 2 + 5.5")
        level=$(measure mean $name.txt 'v(late)' --signals 'v(late)' --from "$(ns "$(calc "$at - 0.1")")" --to "$(ns "$at")")
        line="$line $level"
      elif [ "$e" = 0 ] && [ "$index" = 1 ]; then
        # the two read cycles, so the up pulse has a period
        edge_window="--from $(ns "$(calc "$from - 8")") --to $(ns "$to")"
        up_edges=$("$MEAS" edges $name.txt --signal 'v(up)' --level "$vhalf" $edge_window)
        width=$(calc "$(echo "$up_edges" | awk '$1 == "duty" { print $3 }') * $(echo "$up_edges" | awk '$1 == "period_s" { print $3 }')")
        delay_up=$(measure delay $name.txt delay_s --from-signal 'v(ref)' --to-signal 'v(up)' --level "$vhalf" $edge_window)
        delay_dn=$(measure delay $name.txt delay_s --from-signal 'v(ref)' --to-signal 'v(dn)' --level "$vhalf" $edge_window)
        tone=$(measure tone $name.txt tone_amp --signal 'i(vsense)' --freq 125meg --from "$(ns "$(calc "$from - 0.1")")" --to "$(ns "$to")")
        line="$line $width $(calc "$delay_up - $delay_dn") $tone"
      fi
      echo "$line" >> pump_steps.txt
    done < $name.windows
  done
done

# The up pulse width needs edges inside the window, so a missing one stops the bench
awk '$3 == 0 && $4 == "-" && $5 == 1 && (NF < 9 || $7 == "" || $7 + 0 <= 0) { print "no reset pulse at vctrl " $1 " isel " $2 > "/dev/stderr"; bad = 1 }
     END { exit bad }' pump_steps.txt

# SETTLING AND FIGURES OF THE PHASE RUNS
stage figures
awk -v tol=$CHARGE_TOL '
  function stop(message) { print message > "/dev/stderr"; exit 1 }
  { key = $1 " " $2 " " $3 " " $4; q[key, $5] = $6; keys[key] = 1
    if ($3 == 0 && $4 == "-") { width[key, $5] = $7; skew[key, $5] = $8; tone[key, $5] = $9 }
    if ($4 == "late" && $5 == 1) late[$3] = $7 }
  END {
    for (key in keys) {
      # the charge of a late step is not a figure
      if (key ~ / late$/) continue
      if (!((key, 0) in q) || !((key, 1) in q)) stop("step " key " has fewer than two cycles")
      d = q[key, 1] - q[key, 0]; if (d < 0) d = -d; m = q[key, 1]; if (m < 0) m = -m
      if (d > tol && d > 0.02 * m) stop("charge not settled at vctrl, isel, error " key ": " q[key, 0] " then " q[key, 1] " C")
      printf "step %s %.6g", key, q[key, 1]
      if ((key, 1) in width) printf " %.6g %.6g %.6g", width[key, 1], skew[key, 1], tone[key, 1]
      printf "\n"
    }
    for (e in late) printf "late %s %s\n", e, late[e]
  }' pump_steps.txt > pump_steps.fig
sort -k2,2g -k3,3n -k4,4g pump_steps.fig > pump_steps.sorted
awk '$1 == "step" { printf "vctrl %s isel %s error %s ns: %.2f fC\n", $2, $3, $4, $6 * 1e15 }' pump_steps.sorted >&2

# charge at equal phase, reset pulse and skew: both extremes, so each row sees the worst
read q_low q_low_at q_high q_high_at <<< "$(awk '$1 == "step" && $4 == 0 && $5 == "-" {
    q = $6 * 1e15; at = $2 "V/isel" $3
    if (n == 0 || q < low) { low = q; low_at = at }
    if (n == 0 || q > high) { high = q; high_at = at }; n++ }
  END { if (!n) exit 1; printf "%.4g %s %.4g %s\n", low, low_at, high, high_at }' pump_steps.fig)"
echo "charge at equal phase from $q_low fC ($q_low_at) to $q_high fC ($q_high_at)" >&2
figure q_zero_fc "$q_low"
figure q_zero_fc "$q_high"
read w_low w_low_at w_high w_high_at <<< "$(awk '$1 == "step" && $4 == 0 && $5 == "-" {
    w = $7 * 1e12; at = $2 "V/isel" $3
    if (n == 0 || w < low) { low = w; low_at = at }
    if (n == 0 || w > high) { high = w; high_at = at }; n++ }
  END { printf "%.4g %s %.4g %s\n", low, low_at, high, high_at }' pump_steps.fig)"
echo "reset pulse from $w_low ps ($w_low_at) to $w_high ps ($w_high_at)" >&2
figure pfd_reset_ps "$w_low"
figure pfd_reset_ps "$w_high"
read s_low s_high <<< "$(awk '$1 == "step" && $4 == 0 && $5 == "-" {
    s = $8 * 1e12; if (n == 0 || s < low) low = s; if (n == 0 || s > high) high = s; n++ }
  END { printf "%.4g %.4g\n", low, high }' pump_steps.fig)"
figure pfd_skew_ps "$s_low"
figure pfd_skew_ps "$s_high"

if [ "$SAMPLE" = 0 ]; then
  # gain at +-0.1 ns and over the nominal table, against Icp times the error, up current for a
  # positive error; the step's own isel sets Icp
  read gain_err gain_at <<< "$(awk '
    FILENAME == ARGV[1] { up[$1] = $2 * 1e-6; dn[$1] = $3 * 1e-6; next }
    $1 == "step" && $5 == "-" && ($4 >= 0.1 || $4 <= -0.1) {
      icp = $4 > 0 ? up[$3] : dn[$3]
      d = 100 * ($6 / (icp * $4 * 1e-9) - 1); if (d < 0) d = -d
      if (d > worst) { worst = d; at = $2 "V/isel" $3 "/" $4 "ns" } }
    END { printf "%.4g %s\n", worst, at }' pump_dc.fig pump_steps.fig)"
  echo "gain error worst at $gain_at" >&2
  figure pfd_gain_err_pct "$gain_err"

  # the table at the nominal point, and the gain over +-5 ps against the slope over +-300 ps
  awk -v v=$NOMINAL_V -v s=$NOMINAL_ISEL -v up="$icp_up" -v dn="$icp_dn" '
    $1 == "step" && $2 == v && $3 == s && $5 == "-" {
      icp = ($4 > 0 ? up : dn) * 1e-6
      printf "table: %s ns %.2f fC ratio %s\n", $4, $6 * 1e15, ($4 != 0 ? sprintf("%.3f", $6 / (icp * $4 * 1e-9)) : "-") }' \
    pump_steps.sorted >&2
  dz=$(awk -v v=$NOMINAL_V -v s=$NOMINAL_ISEL '$1 == "step" && $2 == v && $3 == s && $5 == "-" { q[$4 + 0] = $6 }
    END { if (!((0.005) in q) || !((-0.005) in q) || !((0.3) in q) || !((-0.3) in q)) exit 1
          slope = (q[0.3] - q[-0.3]) / 600; if (slope == 0) exit 1
          printf "%.4g\n", ((q[0.005] - q[-0.005]) / 10) / slope }' pump_steps.fig) || {
    echo "no +-5 ps or +-300 ps step at the nominal point" >&2; exit 1; }
  figure dz_gain_ratio "$dz"

  # late set after +-1.5 ns, clear after +-0.5 ns; a level between 20% and 80% of VDD stops
  read late_long late_short <<< "$(awk -v vdd="$SIGNOFF_VDD" '
    function stop(message) { print message > "/dev/stderr"; exit 1 }
    $1 == "late" {
      v = $3 + 0; if (v > 0.2 * vdd && v < 0.8 * vdd) stop("late reads " v " V after " $2 " ns")
      flag = v > vdd / 2 ? 1 : 0; found++
      printf "late after %s ns: %d\n", $2, flag > "/dev/stderr"
      if ($2 == 1.5 || $2 == -1.5) { if (!seen_long || flag < long) long = flag; seen_long = 1 }
      if ($2 == 0.5 || $2 == -0.5) { if (!seen_short || flag > short) short = flag; seen_short = 1 } }
    END { if (found != 4) stop("expected four late readings, found " found); print long, short }' pump_steps.fig)"
  figure late_long "$late_long"
  figure late_short "$late_short"
fi

# REFERENCE SPUR
# The pump current's 125 MHz content at equal phase, plus the most that the static offset's own
# pulse can add (twice the charge at equal phase times fref), drives the filter and the cores'
# load at 125 MHz; its voltage times Kvco over twice fref is the sideband. Each window point takes
# its own Kvco, and the figure is the worst over the window and the settings.
for mode in $modes; do
  eval "kvco=\$kvco_$mode"
  awk -v kvco="$kvco" -v window="$WINDOW_V" -v r="$rzero" -v c1="$c1" -v c2="$(calc "$c2 + $cv_all")" \
      -v only="$([ "$SAMPLE" = 1 ] && echo "$isel_dual" || echo any)" '
    BEGIN { split(kvco, k, " "); n = split(window, v, " "); for (j = 1; j <= n; j++) gain[v[j]] = k[j]
            pi = 3.14159265358979; w = 2 * pi * 125e6
            # Z = 1 / (j w c2 + 1 / (r + 1 / (j w c1)))
            ar = r; ai = -1 / (w * c1); m = ar * ar + ai * ai
            yr = ar / m; yi = -ai / m + w * c2
            z = 1 / sqrt(yr * yr + yi * yi) }
    $1 == "step" && $4 == 0 && $5 == "-" && (only == "any" || $3 == only) {
      q = $6 < 0 ? -$6 : $6
      amp = ($9 + 2 * q * 125e6) * z
      dbc = 20 * log(gain[$2] * amp / (2 * 125e6)) / log(10)
      if (!seen || dbc > worst) { worst = dbc; at = $2 "V/isel" $3; seen = 1 } }
    END { if (!seen) exit 1; printf "%.4g %s\n", worst, at }' pump_steps.fig > spur_$mode.fig || {
    echo "no equal-phase step for the $mode spur" >&2; exit 1; }
  read spur spur_at < spur_$mode.fig
  echo "$mode spur worst at $spur_at" >&2
  figure ${mode}_spur_dbc "$spur"
done

[ "$SAMPLE" = 0 ] || exit 0

# START
# Both decks run the pump with its bias into the real filter and the plate above, from the state
# the logic leaves it in. pump_start.sp holds up and dn on and steps en, park and isel, and each
# switch current is read against its own final value after each event that turns the pump on or
# changes its current. pump_first.sp drives two copies from the PFD with fb alternately late and
# early by FIRST_LAG from the acquire step on, so vctrl stays put; each reference cycle's charge is
# the mean net current over the cycle around its edge.
stage start
START_ACQUIRE_NS=20      # the operating point is the parked, disabled pump, so little lead is needed
START_WINDOW_NS=100      # each read event to the next step, five times the row's 20 ns
START_HOLD_NS=100        # parked again, and en low, before the steps that leave them
FIRST_CYCLES=5                           # the last two of the first cycle's sign are compared
FIRST_EDGE_NS=12                         # first PFD edge after the acquire step at 8 ns

# acquire, park, leave park, isel 10 to 11, 11 to 01, en falls, en rises alone
start_acquire=$START_ACQUIRE_NS
start_park=$((start_acquire + START_WINDOW_NS))
start_leave=$((start_park + START_HOLD_NS))
start_up=$((start_leave + START_WINDOW_NS))
start_down=$((start_up + START_WINDOW_NS))
start_off=$((start_down + START_WINDOW_NS))
start_on=$((start_off + START_HOLD_NS))
START_EVENTS_NS="$start_acquire $start_leave $start_up $start_down $start_on"
edge() { printf '%sn %s %s.05n %s' "$1" "$2" "$1" "$3"; }
fill pump_start.sp pump_start.sp STOP="$((start_on + START_WINDOW_NS))n" \
  EN_PWL="0 0 $(edge $start_acquire 0 '{vdd}') $(edge $start_off '{vdd}' 0) $(edge $start_on 0 '{vdd}')" \
  PARK_PWL="0 {vdd} $(edge $start_acquire '{vdd}' 0) $(edge $start_park 0 '{vdd}') $(edge $start_leave '{vdd}' 0)" \
  S1_PWL="0 {vdd} $(edge $start_down '{vdd}' 0)" S0_PWL="0 0 $(edge $start_up 0 '{vdd}')"
first_fb() {
  awk -v sign=$1 -v lag="$FIRST_LAG" -v n=$FIRST_CYCLES 'BEGIN {
    printf "0 0"
    for (c = 0; c < n + 1; c++) {
      e = c == 0 ? 0 : sign * ((c % 2) ? 1 : -1) * lag * 1e9
      t = 8 * c + e
      printf " %.4fn 0 %.4fn {vdd} %.4fn {vdd} %.4fn 0", t + 2, t + 2.04, t + 4, t + 4.04
    } }'
}
fill pump_first.sp pump_first.sp FB_P="$(first_fb 1)" FB_N="$(first_fb -1)" \
  STOP="$((FIRST_EDGE_NS + 8 * (FIRST_CYCLES - 1) + 6))n"
printf '.param cv_side=%s\n' "$cv_side" > pump_start.param
printf '.param cv_side=%s\n' "$cv_side" > pump_first.param
run_spice pump_start.sp
stage first
run_spice pump_first.sp
for record in pump_start.txt pump_first.txt; do
  [ -s "$record" ] || { echo "ngspice wrote no $record" >&2; exit 1; }
done

# settling after each event, both switches
stage start
settle_worst=""
for event in $START_EVENTS_NS; do
  slice=start_$event.txt
  awk -v from="$(ns "$event")" -v to="$(ns $((event + START_WINDOW_NS)))" \
    'NR == 1 || ($1 >= from - 1e-15 && $1 <= to + 1e-15)' pump_start.txt > "$slice"
  for side in i_up i_dn; do
    early=$(measure mean "$slice" "$side" --signals "$side" \
      --from "$(ns $((event + START_WINDOW_NS / 2)))" --to "$(ns $((event + 3 * START_WINDOW_NS / 4)))")
    late=$(measure mean "$slice" "$side" --signals "$side" \
      --from "$(ns $((event + 3 * START_WINDOW_NS / 4)))" --to "$(ns $((event + START_WINDOW_NS)))")
    if ! awk -v a="$early" -v b="$late" 'BEGIN { d = a - b; if (d < 0) d = -d; m = b < 0 ? -b : b
                                               exit !(m > 0 && d <= 0.01 * m) }'; then
      echo "$side not settled after the event at $event ns: $early A, then $late A" >&2
      exit 1
    fi
    entered=$(measure band "$slice" settled_s --signal "$side" --tolerance 0.05 \
      --final-from "$(ns $((event + 3 * START_WINDOW_NS / 4)))")
    settle=$(awk -v t="$entered" -v e="$event" 'BEGIN { printf "%.4g", t * 1e9 - e }')
    echo "start: $side within 5% of $late A at $settle ns after the event at $event ns" >&2
    settle_worst=$(awk -v a="$settle" -v w="$settle_worst" 'BEGIN { print (w == "" || a > w) ? a : w }')
  done
done
figure start_settle_ns "$settle_worst"

# charge per reference cycle of each copy
stage first
: > pump_first.charge
for ((k = 0; k < FIRST_CYCLES; k++)); do
  edge=$((FIRST_EDGE_NS + 8 * k))
  "$MEAS" mean pump_first.txt --signals "i_p i_n" --from "$(ns $((edge - 3)))" --to "$(ns $((edge + 5)))" \
    | awk -v e="$edge" '$1 == "i_p" { p = $3 } $1 == "i_n" { n = $3 }
                        END { if (p == "" || n == "") exit 1; printf "%d %.6g %.6g\n", e, p * 8e-9, n * 8e-9 }' \
    >> pump_first.charge || { echo "no mean current for the cycle at $edge ns" >&2; exit 1; }
done
awk '{ printf "first: cycle at %d ns, copy p %.2f fC, copy n %.2f fC\n", $1, $2 * 1e15, $3 * 1e15 }' pump_first.charge >&2
awk '
  function stop(message) { print message > "/dev/stderr"; exit 1 }
  function off(a, b,   d) { d = (a - b) / b; return d < 0 ? -d : d }
  { n++; p[n] = $2; m[n] = $3 }
  END {
    if (n < 5 || n % 2 == 0) stop("pump_first.txt needs an odd number of five or more cycles")
    # each copy is compared with itself: copy p has its up cycles at odd counts, copy n its dn cycles
    if (off(p[n - 2], p[n]) > 0.01 || off(m[n - 2], m[n]) > 0.01)
      stop("per-cycle charge still moving over the last cycles, run pump_first.sp longer")
    if (p[1] <= 0 || m[1] >= 0) stop("first-cycle charge has the wrong sign")
    up_first = p[1]; up_settled = p[n]; dn_first = m[1]; dn_settled = m[n]
    worst = 100 * (off(up_first, up_settled) > off(dn_first, dn_settled) ? off(up_first, up_settled) : off(dn_first, dn_settled))
    printf "%.4g %.4g %.4g %.4g %.4g\n", worst, up_first * 1e15, dn_first * 1e15, up_settled * 1e15, dn_settled * 1e15
  }' pump_first.charge > pump_first.fig
read first_err first_up first_dn settled_up settled_dn < pump_first.fig
figure first_charge_err_pct "$first_err"
figure first_charge_up_fc "$first_up"
figure first_charge_dn_fc "$first_dn"
figure settled_charge_up_fc "$settled_up"
figure settled_charge_dn_fc "$settled_dn"
