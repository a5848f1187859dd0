# Oscillator decks and measurements, sourced after benches/common.sh.

# A failed run or measure inside a command substitution must stop the caller too
shopt -s inherit_errexit

OSC_KIT_CELLS=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
OSC_NOMINAL_HZ=4.0e9
OSC_SETTLE=${OSC_SETTLE:-1.4e-9}
OSC_CYCLES=${OSC_CYCLES:-5}
OSC_VDD_OFFSET=${OSC_VDD_OFFSET:-0}

# osc_bits VALUE WIDTH: MSB-first list of 0/1
osc_bits() {
  local value=$1 width=$2 bit out=""
  for ((bit = width - 1; bit >= 0; bit--)); do
    out="$out $(((value >> bit) & 1))"
  done
  echo $out
}

# osc_deck NAME CODE DUAL VCTRL TRIM STEPS: writes NAME.sp, which leaves NAME.dat
osc_deck() {
  local name=$1 code=$2 dual=$3 vctrl=$4 trim=$5 steps=$6
  local step stop bits index
  step=$(awk -v f=$OSC_NOMINAL_HZ -v n="$steps" 'BEGIN { printf "%.4g", 1 / (f * n) }')
  stop=$(awk -v s=$OSC_SETTLE -v c=$OSC_CYCLES -v f=$OSC_NOMINAL_HZ 'BEGIN { printf "%.4g", s + c / f }')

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
    if [ "$dual" = 1 ]; then
      echo ".ic v(ap)=0.62 v(an)=0.58 v(xvco.bp)=0.62 v(xvco.bn)=0.58"
    else
      echo ".ic v(ap)=0.62 v(an)=0.58 v(xvco.bp)=0 v(xvco.bn)=0"
    fi
    # Straight to gmin stepping: a plain first Newton pass on the idle core B can throw the
    # varactor's charge expression out of range, and ngspice logs that as an error
    echo ".options method=trap noopiter"
    echo ".tran $step $stop 0 $step"
    echo ".control"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "run"
    echo "wrdata $name.dat v(ap) v(an) v(xvco.bp) v(xvco.bn) i(vsup) v(vdd) v(vctrl)" \
      "v(xvco.xcore_a.top) v(xvco.xcore_b.top) v(xvco.xcore_a.vp3) v(xvco.xcore_a.vp2)" \
      "v(xvco.xbank_a.xp5) v(xvco.xbank_a.xn5) v(xvco.xbank_a.xp0)"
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

# osc_run NAME CODE DUAL VCTRL TRIM STEPS: deck and simulation, leaves NAME.dat
osc_run() {
  osc_deck "$@"
  run_spice "$1.sp"
}

# osc_freq NAME CODE DUAL VCTRL TRIM STEPS: prints core A's frequency in Hz
osc_freq() {
  osc_run "$@"
  osc_freq_of "$1"
}

# osc_freq_of NAME: frequency of core A in a finished run
osc_freq_of() {
  local output
  output=$("$MEAS" freq "$1.dat" --signal 'v(ap)' --minus 'v(an)' --from "$OSC_SETTLE") || {
    echo "frequency measurement failed on $1" >&2
    exit 1
  }
  osc_value "$output" freq_hz || exit 1
}

# osc_amp NAME: differential peak of core A after the settling time
osc_amp() {
  local output
  output=$("$MEAS" amp "$1.dat" --signal 'v(ap)' --minus 'v(an)' --from "$OSC_SETTLE") || {
    echo "amplitude measurement failed on $1" >&2
    exit 1
  }
  osc_value "$output" amp_pk || exit 1
}

# osc_find_code DUAL TARGET_HZ VCTRL TRIM: bank code whose frequency is nearest the target
osc_find_code() {
  local dual=$1 target=$2 vctrl=$3 trim=$4
  local low=0 high=63 middle freq best best_error error tag="find_${dual}_$$"
  declare -A seen=()

  # Frequency falls as the code rises
  while [ "$low" -lt "$high" ]; do
    middle=$(((low + high) / 2))
    freq=$(osc_freq "${tag}_$middle" "$middle" "$dual" "$vctrl" "$trim" 50)
    seen[$middle]=$freq
    if awk -v f="$freq" -v t="$target" 'BEGIN { exit !(f > t) }'; then
      low=$((middle + 1))
    else
      high=$middle
    fi
  done

  # low is the first code at or below the target; its upper neighbour may be nearer
  best=$low
  [ -n "${seen[$low]:-}" ] || seen[$low]=$(osc_freq "${tag}_$low" "$low" "$dual" "$vctrl" "$trim" 50)
  best_error=$(awk -v f="${seen[$low]}" -v t="$target" 'BEGIN { d = f - t; print (d < 0 ? -d : d) }')
  if [ "$low" -gt 0 ]; then
    middle=$((low - 1))
    [ -n "${seen[$middle]:-}" ] || seen[$middle]=$(osc_freq "${tag}_$middle" "$middle" "$dual" "$vctrl" "$trim" 50)
    error=$(awk -v f="${seen[$middle]}" -v t="$target" 'BEGIN { d = f - t; print (d < 0 ? -d : d) }')
    if awk -v a="$error" -v b="$best_error" 'BEGIN { exit !(a < b) }'; then
      best=$middle
    fi
  fi
  echo "$best"
}

# osc_trim_search DUAL CODE VCTRL TRIP: largest tail code whose differential peak stays at or
# below the detector trip, bit by bit from the top, as the logic's trim does
osc_trim_search() {
  local dual=$1 code=$2 vctrl=$3 trip=$4 trim=0 bit candidate amplitude
  for bit in 16 8 4 2 1; do
    candidate=$((trim | bit))
    osc_run "trim_${dual}_$candidate" "$code" "$dual" "$vctrl" "$candidate" 50
    amplitude=$(osc_amp "trim_${dual}_$candidate")
    echo "mode $dual code $code trim $candidate: amplitude $amplitude V" >&2
    if awk -v a="$amplitude" -v t="$trip" 'BEGIN { exit !(a <= t) }'; then
      trim=$candidate
    fi
  done
  echo "$trim"
}
