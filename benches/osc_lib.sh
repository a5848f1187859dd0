# Oscillator decks and measurements, sourced after benches/common.sh.

# A failed run or measure inside a command substitution must stop the caller too
shopt -s inherit_errexit

OSC_KIT_CELLS=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
OSC_NOMINAL_HZ=4.0e9
OSC_SETTLE=${OSC_SETTLE:-1.4e-9}
OSC_CYCLES=${OSC_CYCLES:-5}
OSC_VDD_OFFSET=${OSC_VDD_OFFSET:-0}

# SETTLING RULE (R3-1)
# A run passes when its last two windows of five cycles agree within 0.5 MHz and 5 mV. A run
# that does not is simulated again with twice the stop time, up to the limit, and then fails.
OSC_WINDOW=5
OSC_FREQ_TOL=0.5e6
OSC_AMP_TOL=5e-3
OSC_FIRST_STOP=${OSC_FIRST_STOP:-6e-9}    # nothing settled to start from
OSC_PRESET_CYCLES_DUAL=13.2              # cycles of the preset's frequency a run lasts
OSC_PRESET_CYCLES_SINGLE=12
OSC_STOP_LIMIT=${OSC_STOP_LIMIT:-30e-9}
OSC_WINDING_OHM=3.66                      # DC resistance of one coil winding, two 1.83 ohm halves
OSC_COIL='l.xvco.xcoil.la1#branch'

# osc_bits VALUE WIDTH: MSB-first list of 0/1
osc_bits() {
  local value=$1 width=$2 bit out=""
  for ((bit = width - 1; bit >= 0; bit--)); do
    out="$out $(((value >> bit) & 1))"
  done
  echo $out
}

# osc_slow_nodes: the nodes a run starts from settled values, each after the tank node it hangs
# on ("-" for a node taken as it is). The varactor slices and the bank's switch nodes are coupled
# to the tank through MIM, so they start at an offset from their tank node; the ladder taps,
# which settle over about 80 ns, and the tail node start at their own values.
osc_slow_nodes() {
  local core p n bit
  for core in a b; do
    if [ $core = a ]; then p='v(ap)'; n='v(an)'; else p='v(xvco.bp)'; n='v(xvco.bn)'; fi
    echo "$p v(xvco.xcore_$core.vp2)"
    echo "$n v(xvco.xcore_$core.vn2)"
    echo "$p v(xvco.xcore_$core.vp3)"
    echo "$n v(xvco.xcore_$core.vn3)"
    echo "- v(xvco.xcore_$core.lad2)"
    echo "- v(xvco.xcore_$core.lad3)"
    echo "- v(xvco.xcore_$core.top)"
    for bit in 0 1 2 3 4 5; do
      echo "$p v(xvco.xbank_$core.xp$bit)"
      echo "$n v(xvco.xbank_$core.xn$bit)"
    done
  done
}

# osc_deck NAME CODE DUAL VCTRL TRIM STEPS [STOP [IC_FILE]]: writes NAME.sp, which leaves
# NAME.dat. Without STOP the run lasts OSC_SETTLE plus OSC_CYCLES cycles; without IC_FILE the
# tanks start from a small kick.
osc_deck() {
  local name=$1 code=$2 dual=$3 vctrl=$4 trim=$5 steps=$6 stop=${7:-} initial=${8:-}
  local step bits index
  step=$(awk -v f=$OSC_NOMINAL_HZ -v n="$steps" 'BEGIN { printf "%.4g", 1 / (f * n) }')
  if [ -z "$stop" ]; then
    stop=$(awk -v s=$OSC_SETTLE -v c=$OSC_CYCLES -v f=$OSC_NOMINAL_HZ 'BEGIN { printf "%.4g", s + c / f }')
  fi

  {
    echo "* oscillator $name: code $code dual $dual vctrl $vctrl trim $trim, $steps steps a cycle"
    echo ".include cells_and_corner.spice"
    echo ".include $ROOT/top/vco.spice"
    echo ".include $OSC_KIT_CELLS"
    echo ".param vsup={vdd+$OSC_VDD_OFFSET}"
    echo "vsup vdd 0 {vsup}"
    echo "vaux vdda 0 {vsup}"
    echo "vctl vctrl 0 $vctrl"
    echo

    echo "* BIAS"
    if grep -qi '^\.subckt bias_beta ' cells_and_corner.spice; then
      # ib_vco carries both cores' reference current, as in the top level. Outputs with no
      # receiver here end in a kit NMOS diode.
      echo "xen 0 0 vdda vdda en_bias tie_low sky130_fd_sc_hd__conb_1"
      echo "xbias vdda 0 en_bias ib_cp ib_vco ib_cml ib_c2c ib_pd ib_reg bias_beta"
      echo "vsense_a ib_vco ib_a 0"
      echo "vsense_b ib_vco ib_b 0"
      for sink in ib_cp ib_c2c ib_reg; do
        echo "xd_$sink $sink $sink 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58"
      done
    else
      # Stand-in until the bias block exists: an ideal 20 uA source behind a kit resistor
      echo "iba vdda iba 20u"
      echo "ibb vdda ibb 20u"
      echo "ibc vdda ibc 20u"
      echo "ibp vdda ibp 20u"
      echo "xra iba ib_a 0 sky130_fd_pr__res_high_po_0p35 l=3"
      echo "xrb ibb ib_b 0 sky130_fd_pr__res_high_po_0p35 l=3"
      echo "xrc ibc ib_cml 0 sky130_fd_pr__res_high_po_0p35 l=3"
      echo "xrp ibp ib_pd 0 sky130_fd_pr__res_high_po_0p35 l=3"
    fi
    echo

    echo "* CONTROLS"
    bits=($(osc_bits "$trim" 5))
    for index in 0 1 2 3 4; do
      echo "vt$((4 - index)) t$((4 - index)) 0 $([ "${bits[$index]}" = 1 ] && echo '{vsup}' || echo 0)"
    done
    bits=($(osc_bits "$code" 6))
    for index in 0 1 2 3 4 5; do
      echo "vc$((5 - index)) c$((5 - index)) 0 $([ "${bits[$index]}" = 1 ] && echo '{vsup}' || echo 0)"
    done
    echo "vdual dual 0 $([ "$dual" = 1 ] && echo '{vsup}' || echo 0)"
    echo

    # The loads and the bias run from their own source so that i(vsup) is the oscillator alone
    echo "* OSCILLATOR AND CORE A LOADS"
    echo "xvco vdd 0 vctrl ib_a ib_b t4 t3 t2 t1 t0 c5 c4 c3 c2 c1 c0 dual ap an vco"
    if grep -qi '^\.subckt div_cml2 ' cells_and_corner.spice; then
      echo "xdiv vdda 0 ap an ib_cml qp qn div_cml2"
      echo "xlqp qp 0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2"
      echo "xlqn qn 0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2"
    else
      echo "xldp ap 0 sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7"
      echo "xldn an 0 sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7"
    fi
    if grep -qi '^\.subckt peak_det ' cells_and_corner.spice; then
      echo "xpeak vdda 0 ap an ib_pd amp_hi peak_det"
    else
      echo "xlpp ap 0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6"
      echo "xlpn an 0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6"
    fi
    echo

    # Small in-phase kick on both tanks. In fallback core B is held at vss, where its short puts it
    if [ -n "$initial" ]; then
      cat "$initial"
    elif [ "$dual" = 1 ]; then
      echo ".ic v(ap)=0.62 v(an)=0.58 v(xvco.bp)=0.62 v(xvco.bn)=0.58"
    else
      echo ".ic v(ap)=0.62 v(an)=0.58 v(xvco.bp)=0 v(xvco.bn)=0"
    fi
    # Straight to gmin stepping: a plain first Newton pass on the idle core B can throw the
    # varactor's charge expression out of range, and ngspice logs that as an error. KLU gives the
    # same waveforms as the default solver here at about 15% less time a step.
    echo ".options method=trap noopiter klu"
    echo ".tran $step $stop 0 $step"
    echo ".control"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "run"
    echo "wrdata $name.dat v(ap) v(an) v(xvco.bp) v(xvco.bn) i(vsup) v(vdd) v(vctrl)" \
      "v(amp_hi) $OSC_COIL" \
      "$(osc_slow_nodes | awk '{ printf "%s ", $2 }')"
    echo ".endc"
    echo ".end"
  } > "$name.sp"
}

# osc_value TOOL_OUTPUT KEY: one value from the measurement tool's output
osc_value() {
  local value
  value=$(printf '%s\n' "$1" | awk -v key="$2" '$1 == key && $2 == "=" { print $3 }')
  if [ -z "$value" ]; then
    echo "no $2 in the measurement output" >&2
    return 1
  fi
  echo "$value"
}

# osc_initial CODE DUAL TRIM PRESET...: .ic lines that start the tanks with the coil current of
# the first preset's settled swing, and every slow node at its settled value less the jump it
# takes when the tank starts to swing. A bank node takes the first preset whose code has its bit
# in the same state, or the operating point when none has. When the trim differs from the
# preset's, the kick follows the square root of the trim ratio, as the swing does near the trip.
osc_initial() {
  local code=$1 dual=$2 trim=$3
  shift 3
  osc_slow_nodes | awk -v code="$code" -v dual="$dual" -v trim="$trim" -v ohm=$OSC_WINDING_OHM \
      -v coil="$OSC_COIL" '
    function bit_of(value, k) { return int(value / 2 ^ k) % 2 }
    FNR == 1 && FILENAME != "-" { files++ }
    FILENAME != "-" { mean[files, $1] = $3; next }
    FNR == 1 {
      if (!((1, "v(ap)") in mean) || !((1, coil) in mean) || !((1, "code") in mean)) {
        print "garbled oscillator preset" > "/dev/stderr"; exit 1
      }
      gain = ((1, "kick_gain") in mean) ? mean[1, "kick_gain"] : 1
      kick = mean[1, coil] * ohm * gain
      if (trim != mean[1, "trim"] && trim > 0 && mean[1, "trim"] > 0) kick *= sqrt(trim / mean[1, "trim"])
      middle = (mean[1, "v(ap)"] + mean[1, "v(an)"]) / 2 - mean[1, "jump_cm_a"]
      start["v(ap)"] = middle + kick / 2
      start["v(an)"] = middle - kick / 2
      if (dual == 1) {
        middle = (mean[1, "v(xvco.bp)"] + mean[1, "v(xvco.bn)"]) / 2 - mean[1, "jump_cm_b"]
        start["v(xvco.bp)"] = middle + kick / 2
        start["v(xvco.bn)"] = middle - kick / 2
      } else {
        start["v(xvco.bp)"] = 0; start["v(xvco.bn)"] = 0
      }
      for (node in start) printf ".ic %s=%.6f\n", node, start[node]
    }
    {
      tank = $1; node = $2; from = 1
      if (dual != 1 && node ~ /_b\./) next
      if (match(node, /xbank_.\.x[pn][0-5]/)) {
        k = substr(node, RSTART + RLENGTH - 1, 1) + 0
        for (from = 1; from <= files; from++)
          if (bit_of(code, k) == bit_of(mean[from, "code"], k)) break
        if (from > files) next
      }
      if (!((from, node) in mean)) { print "preset has no " node > "/dev/stderr"; exit 1 }
      if (tank == "-")
        value = mean[from, node] - mean[from, "jump_" node]
      else
        value = start[tank] - mean[from, tank] + mean[from, node] + mean[from, "jump_" node]
      printf ".ic %s=%.6f\n", node, value
    }' "$@" -
}

# osc_preset_for DUAL CODE VCTRL TRIM: the settled runs of this mode on this supply, nearest
# first in code, vctrl and trim; nothing when there is none yet. Half a volt of vctrl weighs as
# ten codes, because the varactor's slices move more with vctrl than the bank's nodes with the
# code.
osc_preset_for() {
  local dual=$1 code=$2 vctrl=$3 trim=$4 files
  files=$(ls osc_preset_"$dual"_*.txt 2>/dev/null) || true
  [ -n "$files" ] || return 0
  awk -v c="$code" -v v="$vctrl" -v t="$trim" -v o="$OSC_VDD_OFFSET" '
    function size(x) { return x < 0 ? -x : x }
    $1 == "code" { code[FILENAME] = $3 }
    $1 == "vctrl" { vctrl[FILENAME] = $3 }
    $1 == "trim" { trim[FILENAME] = $3 }
    $1 == "supply_offset" { offset[FILENAME] = $3 }
    END {
      for (f in code)
        if (offset[f] == o)
          printf "%.6f %s\n", size(code[f] - c) + 20 * size(vctrl[f] - v) + 0.5 * size(trim[f] - t), f
    }' $files | sort -g | awk '{ print $2 }'
}

# osc_keep_preset NAME CODE DUAL VCTRL TRIM FROM TO FILE [SOURCE]: values of a run over a
# window, as a preset. A run that started from the preset SOURCE began near its settled swing, so
# it also gives the jump of every slow node and of each tank's common mode between the operating
# point and the first cycle, and how far the swing of the first cycle fell short. The varactor
# and the switch junctions hold another charge at a swing than at rest, so a node started at its
# settled value lands off it once the tank swings; the next run starts that much the other way.
osc_keep_preset() {
  local name=$1 code=$2 dual=$3 vctrl=$4 trim=$5 from=$6 to=$7 file=$8 source=${9:-}
  local nodes coil frequency settled edges cycle_from cycle_to cycle_amp gain
  nodes="v(ap) v(an) v(xvco.bp) v(xvco.bn) $(osc_slow_nodes | awk '{ printf "%s ", $2 }')"
  coil=$("$MEAS" amp "$name.dat" --signal "$OSC_COIL" --from "$from" --to "$to")
  frequency=$("$MEAS" freq "$name.dat" --signal 'v(ap)' --minus 'v(an)' --from "$from" --to "$to")
  {
    "$MEAS" mean "$name.dat" --from "$from" --to "$to" --signals "$nodes"
    echo "$OSC_COIL = $(osc_value "$coil" amp_pk)"
    echo "freq_hz = $(osc_value "$frequency" freq_hz)"
    echo "code = $code"
    echo "vctrl = $vctrl"
    echo "trim = $trim"
    echo "supply_offset = $OSC_VDD_OFFSET"
  } > "$file.new"

  if [ -n "$source" ]; then
    edges=$("$MEAS" edges "$name.dat" --signal 'v(ap)' --minus 'v(an)' --level 0)
    cycle_from=$(osc_value "$edges" first_s)
    cycle_to=$(awk -v a="$cycle_from" -v p="$(osc_value "$edges" period_s)" 'BEGIN { print a + p }')
    "$MEAS" mean "$name.dat" --signals "$nodes" --from "$cycle_from" --to "$cycle_to" > "$name.first"
    settled=$("$MEAS" amp "$name.dat" --signal 'v(ap)' --minus 'v(an)' --from "$from" --to "$to")
    cycle_amp=$("$MEAS" amp "$name.dat" --signal 'v(ap)' --minus 'v(an)' --from "$cycle_from" --to "$cycle_to")
    gain=$(awk '$1 == "kick_gain" { g = $3 } END { print (g == "" ? 1 : g) }' "$source")
    echo "kick_gain = $(awk -v g="$gain" -v s="$(osc_value "$settled" amp_pk)" \
      -v c="$(osc_value "$cycle_amp" amp_pk)" 'BEGIN { printf "%.6g", g * s / c }')" >> "$file.new"
    osc_slow_nodes | awk -v rest="$name.dat" '
      FILENAME == rest && FNR == 1 { for (k = 1; k <= NF; k++) column[$k] = k; next }
      FILENAME == rest && FNR == 2 { for (node in column) start[node] = $(column[node]); next }
      FILENAME == rest { nextfile }
      FILENAME != "-" { cycle[$1] = $3; next }
      FNR == 1 {
        printf "jump_cm_a = %.6g\n", (cycle["v(ap)"] + cycle["v(an)"] - start["v(ap)"] - start["v(an)"]) / 2
        printf "jump_cm_b = %.6g\n", (cycle["v(xvco.bp)"] + cycle["v(xvco.bn)"] - start["v(xvco.bp)"] - start["v(xvco.bn)"]) / 2
      }
      $1 == "-" { printf "jump_%s = %.6g\n", $2, cycle[$2] - start[$2] }
      $1 != "-" { printf "jump_%s = %.6g\n", $2, (cycle[$1] - cycle[$2]) - (start[$1] - start[$2]) }
    ' "$name.dat" "$name.first" - >> "$file.new"
  fi
  mv "$file.new" "$file"
}

# osc_spice NAME STOP: runs NAME.sp as run_spice does, except that a run stopped by a time step
# too small within two steps of STOP returns 1, and the caller tries once more with a stop a
# third of a step later. ngspice sometimes shortens the last step to 1e-23 s to land on the
# stop, and in fallback the idle core's varactor expression overflows on it. Any other failure
# of a run started from presets returns 2, and the caller starts it again from the kick.
osc_spice() {
  local name=$1 stop=$2 failed
  if ngspice -b "$name.sp" > "$name.log" 2>&1; then
    check_spice_log "$name.log"
    return 0
  fi
  failed=$(awk '/Timestep too small; time = / { sub(/.*time = /, ""); sub(/,.*/, ""); print }' "$name.log")
  if [ -n "$failed" ] && awk -v t="$failed" -v s="$stop" -v h="$(awk '$1 == ".tran" { print $2 }' "$name.sp")" \
      'BEGIN { exit !(t > s - 2 * h) }'; then
    echo "$name: time step too small at $failed s, just before the stop" >&2
    return 1
  fi
  if [ -f "$name.ic" ]; then
    echo "$name: ngspice failed from the presets at ${failed:-its start}, see $SIGNOFF_DIR/$name.log" >&2
    return 2
  fi
  echo "ngspice failed on $name.sp, see $SIGNOFF_DIR/$name.log" >&2
  tail -20 "$name.log" >&2
  exit 1
}

# osc_run NAME CODE DUAL VCTRL TRIM STEPS: a settled run that leaves NAME.dat and NAME.settle.
# A run with the same settings earlier in the bench is taken as it is. Its files are kept under
# the settings as hard links, so a later run that reuses a name does not overwrite them.
osc_run() {
  local name=$1 code=$2 dual=$3 vctrl=$4 trim=$5 steps=$6
  local key presets stop end status=0
  key=$(echo "osc_done_${code}_${dual}_${vctrl}_${trim}_${steps}_$OSC_VDD_OFFSET" | tr -c 'A-Za-z0-9._\n-' '_')
  rm -f "$name.dat" "$name.settle"
  if [ -f "$key.settle" ]; then
    ln "$key.dat" "$name.dat"
    ln "$key.settle" "$name.settle"
    return
  fi

  presets=$(osc_preset_for "$dual" "$code" "$vctrl" "$trim")
  # A run lasts two windows, the cycle that aligns them and the first cycles, which run fast
  # for three or so cycles in dual-core mode while the two cores settle against each other: a
  # start from DC cannot preset that
  stop=$OSC_FIRST_STOP
  if [ -n "$presets" ]; then
    stop=$(awk -v f="$(awk '$1 == "freq_hz" { print $3 }' "${presets%%$'\n'*}")" \
      -v n="$([ "$dual" = 1 ] && echo $OSC_PRESET_CYCLES_DUAL || echo $OSC_PRESET_CYCLES_SINGLE)" \
      'BEGIN { if (f < 1e9) exit 1; printf "%.4g", n / f }') || { echo "preset without a frequency" >&2; exit 1; }
  fi
  while :; do
    if [ -n "$presets" ]; then
      osc_initial "$code" "$dual" "$trim" $presets > "$name.ic"
    else
      rm -f "$name.ic"
    fi
    # In fallback at the ends of vctrl, a start from the presets of a run at another vctrl has
    # thrown the idle core's varactor expression out of range at the first step (ff_cold)
    for attempt in 1 2; do
      osc_deck "$name" "$code" "$dual" "$vctrl" "$trim" "$steps" "$stop" "$([ -f "$name.ic" ] && echo "$name.ic")"
      status=0
      osc_spice "$name" "$stop" || status=$?
      [ $status = 0 ] && break
      [ $status = 2 ] && break
      [ $attempt = 1 ] || { echo "$name failed again at the stop" >&2; exit 1; }
      stop=$(awk -v s="$stop" -v h="$(awk '$1 == ".tran" { print $2 }' "$name.sp")" 'BEGIN { printf "%.6g", s + h / 3 }')
    done
    if [ $status = 2 ]; then
      echo "$name: starting again from the kick" >&2
      presets=""
      stop=$OSC_FIRST_STOP
      continue
    fi
    status=0
    "$MEAS" settle "$name.dat" --signal 'v(ap)' --minus 'v(an)' --cycles $OSC_WINDOW \
      --freq-tol $OSC_FREQ_TOL --amp-tol $OSC_AMP_TOL > "$name.settle" 2> "$name.unsettled" || status=$?
    [ $status = 0 ] && break
    cat "$name.unsettled" >&2
    if [ $status != 2 ]; then
      echo "settling measurement failed on $name" >&2
      exit 1
    fi

    # Longer, from where this attempt ended: its last ten nominal cycles stand in for the
    # settled windows it does not have
    stop=$(awk -v s="$stop" 'BEGIN { printf "%.4g", 2 * s }')
    if awk -v s="$stop" -v l="$OSC_STOP_LIMIT" 'BEGIN { exit !(s > l) }'; then
      echo "$name has not settled within $OSC_STOP_LIMIT s" >&2
      exit 1
    fi
    echo "$name: running again to $stop s" >&2
    end=$(awk 'NR > 1 { t = $1 } END { print t }' "$name.dat")
    osc_keep_preset "$name" "$code" "$dual" "$vctrl" "$trim" \
      "$(awk -v t="$end" -v f=$OSC_NOMINAL_HZ -v n=$OSC_WINDOW 'BEGIN { print t - 2 * n / f }')" \
      "$end" "$name.preset" "${presets%%$'\n'*}"
    presets=$(printf '%s\n%s' "$name.preset" "$presets")
  done

  osc_keep_preset "$name" "$code" "$dual" "$vctrl" "$trim" "$(osc_settled_from "$name")" \
    "$(osc_value "$(cat "$name.settle")" settled_to_s)" "osc_preset_${dual}_${key#osc_done_}.txt" \
    "${presets%%$'\n'*}"
  ln "$name.dat" "$key.dat"
  ln "$name.settle" "$key.settle"
}

# osc_freq NAME CODE DUAL VCTRL TRIM STEPS: prints core A's frequency in Hz
osc_freq() {
  osc_run "$@"
  osc_freq_of "$1"
}

# osc_freq_of NAME: frequency of core A over the last window of a settled run
osc_freq_of() {
  osc_value "$(cat "$1.settle")" freq_hz || exit 1
}

# osc_amp NAME: differential peak of core A over the last window of a settled run
osc_amp() {
  osc_value "$(cat "$1.settle")" amp_pk || exit 1
}

# osc_settled_from NAME: start of the last two windows, where a run counts as settled
osc_settled_from() {
  osc_value "$(cat "$1.settle")" settled_from_s || exit 1
}

# osc_find_code DUAL TARGET_HZ VCTRL TRIM: bank code whose frequency is nearest the target.
# 1/f^2 is close to linear in the code, so each trial is interpolated between the nearest codes
# tried on either side, starting from 32 as the logic's search does.
osc_find_code() {
  local dual=$1 target=$2 vctrl=$3 trim=$4
  local tag="find_${dual}" code=32 below=-1 above=64 freq next
  declare -A seen=()

  # below: highest code tried that runs above the target; above: lowest code at or under it
  while [ $((above - below)) -gt 1 ]; do
    if [ -z "${seen[$code]:-}" ]; then
      seen[$code]=$(osc_freq "${tag}_$code" "$code" "$dual" "$vctrl" "$trim" 50)
    fi
    freq=${seen[$code]}
    if awk -v f="$freq" -v t="$target" 'BEGIN { exit !(f > t) }'; then
      below=$code
    else
      above=$code
    fi
    [ $((above - below)) -gt 1 ] || break
    if [ "$below" -lt 0 ] && [ "$above" -eq 0 ]; then break; fi
    if [ "$above" -gt 63 ] && [ "$below" -eq 63 ]; then break; fi

    # Next trial: interpolated when both sides are known, else 16 codes further out
    if [ "$below" -ge 0 ] && [ "$above" -le 63 ]; then
      next=$(awk -v a="$below" -v fa="${seen[$below]}" -v b="$above" -v fb="${seen[$above]}" -v t="$target" '
        BEGIN { ya = 1 / fa ^ 2; yb = 1 / fb ^ 2; y = 1 / t ^ 2
                c = a + (y - ya) * (b - a) / (yb - ya); print int(c + 0.5) }')
      [ "$next" -gt "$below" ] || next=$((below + 1))
      [ "$next" -lt "$above" ] || next=$((above - 1))
    elif [ "$below" -lt 0 ]; then
      next=$((above - 16)); [ "$next" -ge 0 ] || next=0
    else
      next=$((below + 16)); [ "$next" -le 63 ] || next=63
    fi
    code=$next
  done

  # The target lies between below and above; the nearer of the two is taken
  if [ "$below" -lt 0 ]; then echo "$above"; return; fi
  if [ "$above" -gt 63 ]; then echo "$below"; return; fi
  if awk -v a="${seen[$below]}" -v b="${seen[$above]}" -v t="$target" 'BEGIN { exit !(a - t < t - b) }'; then
    echo "$below"
  else
    echo "$above"
  fi
}

# osc_trim_search DUAL CODE VCTRL TRIP [START]: largest tail code whose differential peak stays at
# or below the detector trip. The swing is close to linear in the code near the trip, so the code
# is interpolated from START (20, the code search's own trim, so that run is taken again) and a
# point four codes towards the trip, and then checked against its upper neighbour.
osc_trim_search() {
  local dual=$1 code=$2 vctrl=$3 trip=$4 start=${5:-20} other trim
  declare -A swing=()
  trim_amplitude() {
    if [ -z "${swing[$1]:-}" ]; then
      osc_run "trim_${dual}_$1" "$code" "$dual" "$vctrl" "$1" 50
      swing[$1]=$(osc_amp "trim_${dual}_$1")
      echo "mode $dual code $code trim $1: amplitude ${swing[$1]} V" >&2
    fi
  }
  below() { awk -v a="${swing[$1]}" -v t="$trip" 'BEGIN { exit !(a <= t) }'; }

  trim_amplitude "$start"
  if below "$start"; then other=$((start + 4)); else other=$((start - 4)); fi
  [ "$other" -le 31 ] || other=31
  [ "$other" -ge 1 ] || other=1
  trim_amplitude "$other"
  trim=$(awk -v ta="$start" -v a="${swing[$start]}" -v tb="$other" -v b="${swing[$other]}" -v t="$trip" 'BEGIN {
    c = (b != a) ? ta + (t - a) * (tb - ta) / (b - a) : ta
    c = int(c); if (c < 1) c = 1; if (c > 31) c = 31; print c }')

  # Down while the code trips, then up while its neighbour does not
  while :; do
    trim_amplitude "$trim"
    if below "$trim"; then break; fi
    if [ "$trim" -le 1 ]; then echo 0; return; fi
    trim=$((trim - 1))
  done
  while [ "$trim" -lt 31 ]; do
    trim_amplitude $((trim + 1))
    below $((trim + 1)) || break
    trim=$((trim + 1))
  done
  echo "$trim"
}
