# Oscillator decks and measurements, sourced after benches/common.sh.

# A failed run or measure inside a command substitution must stop the caller too
shopt -s inherit_errexit

OSC_KIT_CELLS=$KIT_CELLS
OSC_NOMINAL_HZ=4.0e9
OSC_SETTLE=${OSC_SETTLE:-1.4e-9}
OSC_CYCLES=${OSC_CYCLES:-5}
OSC_VDD_OFFSET=${OSC_VDD_OFFSET:-0}      # every VDD path
OSC_PATH=${OSC_PATH:-}                   # one path moved alone: tail, ladder, cores or bias
OSC_PATH_OFFSET=${OSC_PATH_OFFSET:-0}
OSC_TONE=${OSC_TONE:-}                   # "FREQUENCY AMPLITUDE" of a sine on every VDD path
OSC_SAVE_WRITTEN=${OSC_SAVE_WRITTEN:-0}  # 1: keep only the vectors that the run's record holds
OSC_RUN_FILE=${OSC_RUN_FILE:-}           # control lines that take the place of the deck's run
OSC_RESUME=${OSC_RESUME:-0}              # 1: an unsettled run goes on by a window, see osc_run
OSC_DEVICES=${OSC_DEVICES:-0}            # 1: the record holds every terminal of every device

# SUPPLY PATHS (R3-6)
# The bench's copy of vco_core takes the vdd connections of these devices from pins of their
# own, vdd_tail and vdd_ladder, and passes the tail's output through vsense_tail. Every other
# vdd connection of the oscillator is the cores path; the bias block's supply is the bias path.
OSC_TAIL_DEVICES="xmr xmtb xmt0 xmt1 xmt2 xmt3 xmt4 xmpen xps0 xps1 xps2 xps3 xps4 xpu0 xpu1 xpu2
  xpu3 xpu4 xiv0p xiv1p xiv2p xiv3p xiv4p"
OSC_LADDER_DEVICES="xmsd xmso xmsr"
OSC_TAIL_OUTPUTS="xmtb xmt0 xmt1 xmt2 xmt3 xmt4"
OSC_TAIL_NODE=top
OSC_LADDER_NODES="tap1 tap2 tap3 vrm"    # the quantities the ladder's supply moves, in core A
OSC_LADDER_MIRROR=m.xvco.xcore_a.xmso.msky130_fd_pr__pfet_01v8_lvt   # feeds the top tap
OSC_LADDER_TAPS="tap1 tap2 tap3"         # lowest first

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
# Common mode and half kick of each tank, in turn; the last also starts each core's taps and
# varactor slices at the reference's levels (OSC_TAP_START), for a part whose taps run away in
# the operating point from the plain kicks (seen in mismatch samples at tt)
OSC_KICKS="0.7/0.02 0.6/0.02 0.7/0.04 0.6/0.04 0.7/0.02/taps"
OSC_TAP_START="0.69 1.03 1.36"           # tap1, tap2, tap3 of the diode-stack reference at tt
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
# to the tank through MIM, so they start at an offset from their tank node; the taps, the tail's
# reference, the tail node and the servo's nodes start at their own values.
osc_slow_nodes() {
  local core p n bit
  for core in a b; do
    if [ $core = a ]; then p='v(ap)'; n='v(an)'; else p='v(xvco.bp)'; n='v(xvco.bn)'; fi
    for slice in 1 2 3; do
      echo "$p v(xvco.xcore_$core.vp$slice)"
      echo "$n v(xvco.xcore_$core.vn$slice)"
    done
    for node in tap1 tap2 tap3 vrm top pbias vgs; do
      echo "- v(xvco.xcore_$core.$node)"
    done
    for bit in 0 1 2 3 4 5; do
      echo "$p v(xvco.xbank_$core.xp$bit)"
      echo "$n v(xvco.xbank_$core.xn$bit)"
    done
  done
}

# osc_fill DECK OUT KEY=VALUE...: a committed deck with its @KEY@ fields filled in. Values are
# taken literally, so they may hold any character.
osc_fill() {
  local deck=$1 out=$2 pair
  shift 2
  for pair in "$@"; do
    printf '%s\n' "$pair"
  done | awk -v deck="$ROOT/benches/$deck" '
    FILENAME == "-" { at = index($0, "="); key[++n] = "@" substr($0, 1, at - 1) "@"; value[n] = substr($0, at + 1); next }
    {
      line = $0
      for (k = 1; k <= n; k++)
        while ((at = index(line, key[k])) > 0)
          line = substr(line, 1, at - 1) value[k] substr(line, at + length(key[k]))
      print line
    }' - "$ROOT/benches/$deck" > "$out"
  if grep -q '@[A-Z0-9_]*@' "$out"; then
    echo "unfilled field in $out: $(grep -o '@[A-Z0-9_]*@' "$out" | head -1)" >&2
    exit 1
  fi
}

# osc_split_netlist: osc_cells.spice, the cells with the bench's copy of vco_core, and
# osc_vco.spice, the top level passing the two extra pins. Every listed device must be found
# with a vdd connection, so a renamed device cannot drop out of its path unseen.
osc_split_netlist() {
  [ -s osc_cells.spice ] && [ -s osc_vco.spice ] && return 0
  awk -v tail="$OSC_TAIL_DEVICES" -v ladder="$OSC_LADDER_DEVICES" -v outputs="$OSC_TAIL_OUTPUTS" \
      -v node="$OSC_TAIL_NODE" '
    BEGIN {
      n = split(tail, list, " "); for (k = 1; k <= n; k++) pin[list[k]] = "vdd_tail"
      n = split(ladder, list, " "); for (k = 1; k <= n; k++) pin[list[k]] = "vdd_ladder"
      n = split(outputs, list, " "); for (k = 1; k <= n; k++) sense[list[k]] = 1
    }
    tolower($1) == ".subckt" && $2 == "vco_core" { inside = 1; found = 1; print $0 " vdd_tail vdd_ladder"; next }
    inside && tolower($1) == ".ends" { print "vsense_tail " node "_sense " node " 0"; inside = 0 }
    inside && /^\+/ { print "vco_core has a continued line, which the split cannot follow" > "/dev/stderr"; bad = 1 }
    inside && (($1 in pin) || ($1 in sense)) {
      last = NF
      for (k = 2; k <= NF; k++) if ($k ~ /=/) { last = k - 1; break }
      moved = 0
      for (k = 2; k < last; k++) {
        if (($1 in pin) && $k == "vdd") { $k = pin[$1]; moved++ }
        if (($1 in sense) && $k == node) { $k = node "_sense"; sensed[$1] = 1 }
      }
      if (($1 in pin) && moved == 0) { print $1 " has no vdd connection" > "/dev/stderr"; bad = 1 }
      seen[$1] = 1
    }
    { print }
    END {
      if (!found) { print "no vco_core in the cells" > "/dev/stderr"; exit 1 }
      for (name in pin) if (!(name in seen)) { print "no " name " in vco_core" > "/dev/stderr"; bad = 1 }
      for (name in sense) if (!(name in sensed)) { print name " has no " node " node" > "/dev/stderr"; bad = 1 }
      exit bad
    }' cells_and_corner.spice > osc_cells.spice || { rm -f osc_cells.spice; echo "cannot split vco_core" >&2; exit 1; }
  awk '
    tolower($1) == ".subckt" && $2 == "vco" { print $0 " vdd_tail vdd_ladder"; top++; next }
    $1 ~ /^x/ && $NF == "vco_core" { $NF = "vdd_tail vdd_ladder vco_core"; cores++ }
    { print }
    END { if (top != 1 || cores != 2) { print "top/vco.spice: expected one vco and two vco_core" > "/dev/stderr"; exit 1 } }
  ' "$ROOT/top/vco.spice" > osc_vco.spice || { rm -f osc_vco.spice; exit 1; }
}

# osc_devices: osc_devices.txt, every MOSFET and varactor of the oscillator level, from
# osc_device_list on the bench's cells, the kit cells and the deck's xvco
osc_devices() {
  [ -s osc_devices.txt ] && return 0
  osc_split_netlist
  osc_device_list osc_cells.spice osc_vco.spice "$OSC_KIT_CELLS" "$ROOT/benches/osc_run.sp" > osc_devices.txt.new ||
    { echo "cannot list the oscillator's devices" >&2; exit 1; }
  mv osc_devices.txt.new osc_devices.txt
}

# osc_device_list NETLIST... DECK: one line for each MOSFET and varactor under the deck's xvco,
# as its instance path and its terminals as record vectors (d g s b for a MOSFET, gate, well and
# substrate for a varactor, 0 for ground). A cell that is neither a kit device nor a subcircuit
# found in the files stops the caller, so a new device cannot drop out of the figure unseen.
osc_device_list() {
  awk '
    function clean(line) { sub(/[ \t]\$.*/, "", line); sub(/^[ \t]+/, "", line); return tolower(line) }
    function take(line, deck,   parts, n) {
      n = split(line, parts, " ")
      if (parts[1] == ".subckt") { cell = parts[2]; ports[cell] = line; lines[cell] = 0; return }
      if (parts[1] == ".ends") { cell = ""; return }
      if (cell != "" && parts[1] ~ /^x/) body[cell, ++lines[cell]] = line
      if (deck && cell == "" && parts[1] == "xvco") top = line
    }
    # net(NODE, MAP, PREFIX): the record name of a node inside the instance PREFIX
    function net(node, map, prefix) {
      if (node in map) return map[node]
      if (node == "0" || node == "gnd") return "0"
      return prefix "." node
    }
    function vector(name) { return name == "0" ? "0" : "v(" name ")" }
    function walk(line, prefix, outer,   parts, n, k, nodes, model, inner, header, h, path, terms, count) {
      n = split(line, parts, " ")
      nodes = 0
      for (k = 2; k <= n && parts[k] !~ /=/; k++) nodes++
      model = parts[nodes + 1]
      nodes--
      path = (prefix == "" ? "" : prefix ".") parts[1]
      count = 0
      if (model ~ /^sky130_fd_pr__(nfet|pfet)_/) count = 4
      else if (model ~ /^sky130_fd_pr__cap_var/) count = 3
      else if (model ~ /^sky130_fd_pr__(cap_mim|res_)/) return
      if (count > 0) {
        if (nodes != count) { print path ": " nodes " terminals on " model > "/dev/stderr"; bad = 1; return }
        terms = path
        for (k = 2; k <= count + 1; k++) terms = terms " " vector(net(parts[k], outer, prefix))
        print terms
        found++
        return
      }
      if (!(model in ports)) { print path ": no cell " model > "/dev/stderr"; bad = 1; return }
      h = split(ports[model], header, " ")
      if (h - 2 != nodes) { print path ": " nodes " nodes on " model > "/dev/stderr"; bad = 1; return }
      for (k = 3; k <= h; k++) inner[header[k]] = net(parts[k - 1], outer, prefix)
      for (k = 1; k <= lines[model]; k++) walk(body[model, k], path, inner)
    }
    # A continued line (+) joins the line before it in the same file
    FNR == 1 && held != "" { take(held, held_deck); held = "" }
    /^\+/ { held = held " " substr(clean($0), 2); next }
    { if (held != "") take(held, held_deck); held = clean($0); held_deck = (FILENAME == ARGV[ARGC - 1]) }
    END {
      if (held != "") take(held, held_deck)
      if (top == "") { print "no xvco in " ARGV[ARGC - 1] > "/dev/stderr"; exit 1 }
      n = split(top, parts, " ")
      for (k = 2; k < n; k++) if (parts[k] != "0") deck[parts[k]] = parts[k]
      walk(top, "", deck)
      if (!found) { print "no devices under xvco" > "/dev/stderr"; exit 1 }
      exit bad
    }' "$@"
}

# osc_device_pairs: the terminal pairs of the devices listed on standard input, as "VECTOR
# VECTOR DEVICE". A MOSFET gives all six. A varactor gives gate to well, across its oxide, and
# well to substrate, across its junction: the kit model has no element from gate to substrate,
# whose voltage lies across the two in series.
osc_device_pairs() {
  awk 'NF == 5 { for (i = 2; i <= NF; i++) for (j = i + 1; j <= NF; j++) if ($i != $j) print $i, $j, $1; next }
    NF == 4 { if ($2 != $3) print $2, $3, $1; if ($3 != $4) print $3, $4, $1; next }
    { print "garbled device line: " $0 > "/dev/stderr"; exit 1 }'
}

# osc_vdev RECORD FROM: the largest difference over the pairs on standard input ("VECTOR VECTOR
# LABEL", 0 for ground) in the rows of RECORD from time FROM on, as "VOLTS LABEL VECTOR-VECTOR".
# A pair named twice counts once. A vector missing from the record, an empty pair list or fewer
# than ten rows is a failure.
osc_vdev() {
  awk -v from="$2" -v record="$1" '
    FILENAME == "-" { key = ($1 < $2) ? $1 " " $2 : $2 " " $1
      if (NF == 3 && !(key in seen)) { seen[key] = 1; a[++pairs] = $1; b[pairs] = $2; label[pairs] = $3 }
      if (NF != 3) { print "garbled pair: " $0 > "/dev/stderr"; bad = 1; exit 1 }
      next }
    FNR == 1 {
      for (i = 1; i <= NF; i++) col[$i] = i
      for (k = 1; k <= pairs; k++)
        if ((a[k] != "0" && !(a[k] in col)) || (b[k] != "0" && !(b[k] in col))) {
          print "no " a[k] " or " b[k] " in " record > "/dev/stderr"; bad = 1; exit 1 }
      next
    }
    $1 < from { next }
    (NF != width && width != "") || /[^-+0-9.eE \t]/ { print "garbled row in " record " at " $1 > "/dev/stderr"; bad = 1; exit 1 }
    { width = NF }
    function v(name) { return name == "0" ? 0 : $(col[name]) }
    { rows++; for (k = 1; k <= pairs; k++) { d = v(a[k]) - v(b[k]); if (d < 0) d = -d; if (at == "" || d > worst) { worst = d; at = k } } }
    END { if (bad || pairs == 0 || rows < 10) exit 1; printf "%.4f %s %s-%s\n", worst, label[at], a[at], b[at] }
  ' - "$1"
}

# osc_device_nodes SAVED: the device terminals that the fixed vectors of the record and SAVED
# do not hold already
osc_device_nodes() {
  osc_devices
  awk -v saved="$1 v(ap) v(an) v(xvco.bp) v(xvco.bn) v(vdd) v(vctrl) v(amp_hi)" '
    BEGIN { n = split(saved, list, " "); for (k = 1; k <= n; k++) seen[list[k]] = 1 }
    { for (k = 2; k <= NF; k++) if ($k != "0" && !($k in seen)) { seen[$k] = 1; printf "%s ", $k } }' osc_devices.txt
}

# osc_supply PATH: the source value of one supply path in this run's settings
osc_supply() {
  local value="vdd+$OSC_VDD_OFFSET"
  [ "$OSC_PATH" = "$1" ] && value="$value+$OSC_PATH_OFFSET"
  if [ -n "$OSC_TONE" ]; then
    echo "sin({$value} ${OSC_TONE#* } ${OSC_TONE% *})"
  else
    echo "{$value}"
  fi
}

# osc_supply_key: the supply settings as one word, for run names and presets
osc_supply_key() {
  local key=$OSC_VDD_OFFSET
  [ -z "$OSC_PATH" ] || key="${key}_${OSC_PATH}${OSC_PATH_OFFSET}"
  [ -z "$OSC_TONE" ] || key="${key}_tone${OSC_TONE// /_}"
  echo "$key"
}

# osc_level_fields LETTER VALUE WIDTH: LETTER4=... fields of a code, MSB first, at logic levels
osc_level_fields() {
  local letter=$1 value=$2 width=$3 bit
  for ((bit = width - 1; bit >= 0; bit--)); do
    echo "$letter$bit=$([ $(((value >> bit) & 1)) = 1 ] && echo '{vdd}' || echo 0)"
  done
}

# osc_deck NAME CODE DUAL VCTRL TRIM STEPS [STOP [IC_FILE]]: writes NAME.sp from osc_run.sp,
# which leaves NAME.dat. Without STOP the run lasts OSC_SETTLE plus OSC_CYCLES cycles; without
# IC_FILE the tanks start from a small kick.
osc_deck() {
  local name=$1 code=$2 dual=$3 vctrl=$4 trim=$5 steps=$6 stop=${7:-} initial=${8:-}
  local step start controls saves save_line
  step=$(awk -v f=$OSC_NOMINAL_HZ -v n="$steps" 'BEGIN { printf "%.4g", 1 / (f * n) }')
  if [ -z "$stop" ]; then
    stop=$(awk -v s=$OSC_SETTLE -v c=$OSC_CYCLES -v f=$OSC_NOMINAL_HZ 'BEGIN { printf "%.4g", s + c / f }')
  fi
  osc_split_netlist

  # Small in-phase kick on both tanks, near the tank common mode so that the coupled slices start
  # close to their levels. In fallback core B is held at vss, where its short puts it.
  start=$initial
  if [ -z "$start" ]; then
    start=$name.kick
    awk -v kick="${OSC_KICK:-0.7/0.02}" -v dual="$dual" -v taps="$OSC_TAP_START" 'BEGIN {
      split(kick, part, "/"); m = part[1]; k = part[2]
      printf ".ic v(ap)=%.3f v(an)=%.3f", m + k, m - k
      if (dual == 1) printf " v(xvco.bp)=%.3f v(xvco.bn)=%.3f\n", m + k, m - k
      else printf " v(xvco.bp)=0 v(xvco.bn)=0\n"
      if (part[3] == "taps") {
        split(taps, tap, " ")
        for (c = 1; c <= 2; c++)
          for (n = 1; n <= 3; n++)
            printf ".ic v(xvco.xcore_%s.tap%d)=%.3f v(xvco.xcore_%s.vp%d)=%.3f v(xvco.xcore_%s.vn%d)=%.3f\n",
              substr("ab", c, 1), n, tap[n], substr("ab", c, 1), n, tap[n], substr("ab", c, 1), n, tap[n]
      } }' > "$start"
  fi

  # Keeping every vector of a 50 ns run costs about 10% of its CPU time. A bench that adds a
  # signal to the record after the deck is written leaves OSC_SAVE_WRITTEN at 0.
  saves="$OSC_COIL $(osc_slow_nodes | awk '{ printf "%s ", $2 }')"
  [ "$OSC_DEVICES" != 1 ] || saves="$saves $(osc_device_nodes "$saves")"
  save_line="* every vector kept"
  if [ "$OSC_SAVE_WRITTEN" = 1 ]; then
    save_line=".save v(ap) v(an) v(xvco.bp) v(xvco.bn) i(vsup) i(vtail) i(vladder) v(vdd) v(vctrl) v(amp_hi) i(v.xvco.xcore_a.vsense_tail) $saves"
  fi

  mapfile -t controls < <(osc_level_fields T "$trim" 5; osc_level_fields C "$code" 6)
  osc_fill osc_run.sp "$name.sp" NAME="$name" CODE="$code" DUAL="$dual" VCTRL="$vctrl" TRIM="$trim" \
    STEPS="$steps" STDCELLS="$OSC_KIT_CELLS" SUPPLY_CORES="$(osc_supply cores)" \
    SUPPLY_TAIL="$(osc_supply tail)" SUPPLY_LADDER="$(osc_supply ladder)" \
    SUPPLY_BIAS="$(osc_supply bias)" VCTRL_SOURCE="$vctrl" "${controls[@]}" \
    DUAL_LEVEL="$([ "$dual" = 1 ] && echo '{vdd}' || echo 0)" START="$start" STEP="$step" STOP="$stop" \
    SAVES="$saves" SAVE="$save_line"
  if [ -n "$OSC_RUN_FILE" ]; then
    awk -v file="$OSC_RUN_FILE" '$0 == "run" && !done { while ((getline line < file) > 0) print line; done = 1; next }
      { print } END { if (!done) exit 1 }' "$name.sp" > "$name.sp.new" ||
      { echo "no run line in $name.sp" >&2; exit 1; }
    mv "$name.sp.new" "$name.sp"
  fi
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
  awk -v c="$code" -v v="$vctrl" -v t="$trim" -v o="$(osc_supply_key)" '
    function size(x) { return x < 0 ? -x : x }
    $1 == "code" { code[FILENAME] = $3 }
    $1 == "vctrl" { vctrl[FILENAME] = $3 }
    $1 == "trim" { trim[FILENAME] = $3 }
    $1 == "supply" { supply[FILENAME] = $3 }
    END {
      for (f in code)
        if (supply[f] "" == o "")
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
    echo "supply = $(osc_supply_key)"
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

# osc_ngspice DECK LOG: ngspice in batch, whose CPU time (user and system) and time points (the
# rows of the record it wrote, 0 for none) go on a line of osc_cpu.txt under the deck's name.
# CPU time on a shared machine moves by a third from run to run, the time points do not.
osc_ngspice() {
  local status=0 TIMEFORMAT='%U %S' points=0
  { time ngspice -b "$1" > "$2" 2>&1 || status=$?; } 2> "${1%.*}.cpu"
  [ ! "${1%.*}.dat" -nt "$1" ] || points=$(($(wc -l < "${1%.*}.dat") - 1))
  awk -v name="${1%.*}" -v points=$points 'NF == 2 { printf "%s %.2f %d\n", name, $1 + $2, points; found = 1 }
    END { if (!found) exit 1 }' "${1%.*}.cpu" >> osc_cpu.txt ||
    { echo "no CPU time for $1" >&2; exit 1; }
  return $status
}

# osc_run_spice DECK: run_spice with the CPU time kept
osc_run_spice() {
  local log=${1%.*}.log
  if ! osc_ngspice "$1" "$log"; then
    echo "ngspice failed on $1, see $SIGNOFF_DIR/$log" >&2
    tail -20 "$log" >&2
    exit 1
  fi
  osc_check_log "$log"
}

# osc_check_log LOG: check_spice_log, except that each "simulation interrupted" line that answers
# a pause the deck asked for (and echoed as "osc pause") is taken out first
osc_check_log() {
  local pauses interrupts
  pauses=$(grep -c '^osc pause$' "$1" || true)
  if [ "$pauses" = 0 ]; then
    check_spice_log "$1"
    return
  fi
  interrupts=$(grep -c 'simulation interrupted' "$1" || true)
  if [ "$pauses" != "$interrupts" ]; then
    echo "$1: $interrupts interrupted runs against $pauses pauses asked for" >&2
    check_spice_log "$1"
    exit 1
  fi
  grep -v 'simulation interrupted' "$1" > "$1.checked" || true
  check_spice_log "$1.checked"
}

# PAUSED RUNS
# A run can pause, have the bench judge its record so far, and go on only while that is not
# settled. ngspice's control language cannot read the measurement tool's output, so the
# verdict comes back through a raw file of one point (NAME.verdict, vector "settled": 1 settled,
# 0 not yet, -1 the measurement failed), which osc_verdict.sh writes.

# osc_verdict_script: osc_verdict.sh in the run folder, called as KIND NAME TIME [PERIOD] at a
# pause at TIME. "settle" judges NAME.part by the settling rule, and "tone" the two periods of
# the tone before TIME as osc_push_tone does. Each shell writes its own copy and renames it, so
# lanes that write it at once leave the same whole file.
osc_verdict_script() {
  local copy=osc_verdict.sh.$BASHPID
  cat > "$copy" <<SCRIPT
#!/bin/bash
set -u
verdict=-1
case \$1 in
  settle)
    status=0
    "$MEAS" settle "\$2.part" --signal 'v(ap)' --minus 'v(an)' --cycles $OSC_WINDOW \\
      --freq-tol $OSC_FREQ_TOL --amp-tol $OSC_AMP_TOL > /dev/null 2>&1 || status=\$?
    [ \$status = 0 ] && verdict=1
    [ \$status = 2 ] && verdict=0
    ;;
  tone)
    last=\$3
    window() {
      "$MEAS" fm "\$2.part" --signal 'v(ap)' --minus 'v(an)' --freq $OSC_TONE_HZ \\
        --from "\$(awk -v t="\$last" -v p="\$3" -v k="\$1" 'BEGIN { print t - k * p }')" \\
        --to "\$(awk -v t="\$last" -v p="\$3" -v k="\$1" 'BEGIN { print t - (k - 1) * p }')" |
        awk '\$2 == "=" { value[\$1] = \$3 } END { if (!("fm_sin_hz" in value) || !("fm_cos_hz" in value)) exit 1
          print value["fm_sin_hz"], value["fm_cos_hz"] }'
    }
    if first=\$(window 2 "\$2" "\$4") && second=\$(window 1 "\$2" "\$4"); then
      verdict=\$(echo "\$first \$second" | awk -v tol=$OSC_TONE_TOL '{ d = sqrt((\$1 - \$3) ^ 2 + (\$2 - \$4) ^ 2)
        m = sqrt(\$3 ^ 2 + \$4 ^ 2); print (d <= tol * m) ? 1 : 0 }')
    fi
    ;;
esac
printf 'Title: verdict\nDate: none\nPlotname: verdict\nFlags: real\nNo. Variables: 1\nNo. Points: 1\nVariables:\n\t0\tsettled\tvoltage\nValues:\n0\t%s\n' "\$verdict" > "\$2.verdict"
SCRIPT
  mv "$copy" osc_verdict.sh
}

# osc_paused_commands NAME KIND FIRST STEP COUNT [ARGUMENT]: control lines in place of a run
# line that pause at FIRST, ask osc_verdict.sh KIND NAME [ARGUMENT] about the record so far, and
# go on by STEP while the verdict is 0, at most COUNT times. The deck's own stop ends the last.
osc_paused_commands() {
  local name=$1 kind=$2 first=$3 step=$4 count=$5 argument=${6:-} ask
  osc_verdict_script
  ask="wrdata $name.part v(ap) v(an)
shell /bin/bash $SIGNOFF_DIR/osc_verdict.sh $kind $name \$&osc_next $argument
load $name.verdict
set osc_answer = \$&settled
destroy \$curplot
setplot \$osc_plot
let osc_verdict = \$osc_answer
echo \"osc verdict \$&osc_next \$osc_answer\""
  cat <<COMMANDS
let osc_next = $first
let osc_count = 0
stop when time > \$&osc_next
run
echo "osc pause"
set osc_plot = \$curplot
$ask
while osc_verdict eq 0 and osc_count lt $count
  let osc_count = osc_count + 1
  let osc_next = $first + osc_count * $step
  delete all
  if osc_count lt $count
    stop when time > \$&osc_next
  end
  resume
  if osc_count lt $count
    echo "osc pause"
  end
$ask
end
COMMANDS
}

# osc_cpu_report: every ngspice run's CPU time and time points, then the sums by kind of run
# (the name without its mode, codes and settings), largest first
osc_cpu_report() {
  [ -s osc_cpu.txt ] || { echo "no ngspice runs in osc_cpu.txt" >&2; exit 1; }
  echo "CPU time (s) and time points of each ngspice run:" >&2
  awk '{ printf "  %s %s %s\n", $1, $2, $3 }' osc_cpu.txt >&2
  echo "CPU time by kind of run (s, runs, time points):" >&2
  awk '{ n = split($1, part, "_"); kind = ""
         for (k = 1; k <= n; k++)
           if (part[k] != "dual" && part[k] != "single" && part[k] !~ /^[-0-9.e]+$/) kind = kind (kind == "" ? "" : "_") part[k]
         sum[kind] += $2; count[kind]++; points[kind] += $3; total += $2; all += $3 }
    END { for (k in sum) printf "  %-24s %8.1f %4d %8d\n", k, sum[k], count[k], points[k]
          printf "  %-24s %8.1f %4d %8d\n", "all ngspice runs", total, NR, all }' osc_cpu.txt | sort -k2 -gr >&2
}

# osc_spice NAME STOP: runs NAME.sp as run_spice does, except that a run stopped by a time step
# too small within two steps of STOP returns 1, and the caller tries once more with a stop a
# third of a step later. ngspice sometimes shortens the last step to 1e-23 s to land on the
# stop, and in fallback the idle core's varactor expression overflows on it. Any other failure
# of a run started from presets returns 2, and the caller starts it again from the kick; a
# failure from the kick returns 3, and the caller tries the next kick.
osc_spice() {
  local name=$1 stop=$2 failed
  if osc_ngspice "$name.sp" "$name.log"; then
    # An operating point that threw the kit varactor's cosh out of range on its way is a failed
    # start even where ngspice went on: from the presets the run starts again from the kick, and
    # from a kick the next kick is tried
    if grep -q 'out of range for cosh' "$name.log"; then
      if [ -f "$name.ic" ]; then
        echo "$name: the operating point from the presets threw the varactor's cosh out of range, see $SIGNOFF_DIR/$name.log" >&2
        return 2
      fi
      echo "$name: the operating point from the kick threw the varactor's cosh out of range, see $SIGNOFF_DIR/$name.log" >&2
      return 3
    fi
    osc_check_log "$name.log"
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
  echo "$name: ngspice failed from the kick at ${failed:-its start}, see $SIGNOFF_DIR/$name.log" >&2
  return 3
}

# osc_run NAME CODE DUAL VCTRL TRIM STEPS: a settled run that leaves NAME.dat and NAME.settle.
# A run with the same settings earlier in the bench is taken as it is. Its files are kept under
# the settings as hard links, so a later run that reuses a name does not overwrite them.
osc_run() {
  local name=$1 code=$2 dual=$3 vctrl=$4 trim=$5 steps=$6
  local key presets stop end status=0 kicks run_file deck_stop
  key=$(echo "osc_done_${code}_${dual}_${vctrl}_${trim}_${steps}_$(osc_supply_key)" | tr -c 'A-Za-z0-9._\n-' '_')
  [ "$OSC_DEVICES" != 1 ] || key=${key}_devices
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
  kicks=($OSC_KICKS)
  while :; do
    # A resumed run lasts up to the limit and pauses at the stop and at each window after it
    run_file=""
    deck_stop=$stop
    if [ "$OSC_RESUME" = 1 ]; then
      run_file=$name.control
      deck_stop=$OSC_STOP_LIMIT
      osc_paused_commands "$name" settle "$stop" "$(awk -v n=$OSC_WINDOW -v f=$OSC_NOMINAL_HZ 'BEGIN { printf "%.6g", n / f }')" \
        "$(awk -v s="$stop" -v l=$OSC_STOP_LIMIT -v n=$OSC_WINDOW -v f=$OSC_NOMINAL_HZ 'BEGIN { printf "%d", (l - s) * f / n }')" > "$run_file"
    fi
    if [ -n "$presets" ]; then
      osc_initial "$code" "$dual" "$trim" $presets > "$name.ic"
    else
      rm -f "$name.ic"
    fi
    # In fallback at the ends of vctrl, a start from the presets of a run at another vctrl has
    # thrown the idle core's varactor expression out of range at the first step (ff_cold)
    for attempt in 1 2; do
      OSC_KICK=${kicks[0]} OSC_RUN_FILE=$run_file osc_deck "$name" "$code" "$dual" "$vctrl" "$trim" "$steps" \
        "$deck_stop" "$([ -f "$name.ic" ] && echo "$name.ic")"
      status=0
      osc_spice "$name" "$deck_stop" || status=$?
      [ $status = 0 ] && break
      [ $status = 2 ] && break
      [ $status = 3 ] && break
      [ $attempt = 1 ] || { echo "$name failed again at the stop" >&2; exit 1; }
      deck_stop=$(awk -v s="$deck_stop" -v h="$(awk '$1 == ".tran" { print $2 }' "$name.sp")" 'BEGIN { printf "%.6g", s + h / 3 }')
      [ "$OSC_RESUME" = 1 ] || stop=$deck_stop
    done
    # A kick that fails in its first steps is a numerical accident of that start, not of the
    # circuit: the idle core's varactor expression or the coil's substrate node can stall the
    # time step. The next kick is tried, and the last one that fails stops the bench.
    if [ $status = 3 ]; then
      kicks=("${kicks[@]:1}")
      if [ ${#kicks[@]} = 0 ]; then
        tail -20 "$name.log" >&2
        exit 1
      fi
      echo "$name: trying the next kick ($(echo "${kicks[0]}" | awk -F/ '{ printf "%s V about %s V%s", $2, $1, ($3 == "taps") ? ", taps and slices at the reference" : "" }'))" >&2
      continue
    fi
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
    if [ "$OSC_RESUME" = 1 ]; then
      echo "$name has not settled within $OSC_STOP_LIMIT s" >&2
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
# is interpolated from START (the code search's own trim, so that run is taken again) and a
# point four codes towards the trip, and then checked against its upper neighbour.
osc_trim_search() {
  local dual=$1 code=$2 vctrl=$3 trip=$4 start=${5:-10} other trim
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

# PUSHING BY PATH (R3-6, R3-13)
# Settled runs with each path's supply 50 mV either way give its static reading and the change
# of core A's tail current and of its taps' sum. An .ac run at the operating point, with core
# A's tail node held at its mean while the tank swings, gives each path's transfer to the same
# two quantities with the tail and its servo at their own V_DS. The swinging core answers a
# change of tail current at the tail node by Z (ohm) and in frequency by G (Hz/A), both from the
# settled runs at the final trim and one code above it, and Z closes the loop around the held
# node. The taps move the varactor slices, and their weight S (Hz/V) is what the ladder's static
# reading leaves after G. For each path and tone f:
#   I(f) = Y(f) / (1 - Y_hold(f) Z), T(f) = T_open(f) + T_hold(f) Z I(f)
#   P(f) = R + G I(f) + S T(f), R = static - G I_static - S T_static
# with Y and T_open the path's transfers to the tail current and the taps' sum and Y_hold and
# T_hold those from the held tail node. R is what neither explains. A short run does not settle
# the servo, so its own tail current is used to take the current's share out of its reading.
# The paths are summed at each tone as complex numbers.
OSC_PATHS="tail ladder cores bias"
OSC_PUSH_V=0.05
OSC_TONE_AMPLITUDE=0.01
OSC_TONE_HZ=10e6
OSC_TONE_LEAD=20e-9                      # before the first window, for the start of the tone
OSC_TONE_PERIODS_LIMIT=5
OSC_TONE_TOL=0.1                         # windows agree within this part of the pushing
OSC_TAIL_CURRENT='i(v.xvco.xcore_a.vsense_tail)'

# osc_tones: the tone frequencies, 12 log spaced from 100 kHz to 50 MHz
osc_tones() {
  awk 'BEGIN { for (k = 0; k < 12; k++) printf "%.4g ", 1e5 * 500 ^ (k / 11) }'
}

# osc_settled_means NAME SIGNALS: "SIGNAL VALUE" lines, means over the settled windows of a run
osc_settled_means() {
  "$MEAS" mean "$1.dat" --signals "$2" --from "$(osc_settled_from "$1")" |
    awk '$2 == "=" { print $1, $3; n++ } END { if (n == 0) exit 1 }'
}

# osc_tail_taps NAME: "TAIL_A TAPS_V" of a settled run, core A's tail current and its taps' sum
osc_tail_taps() {
  local signals node
  signals=$OSC_TAIL_CURRENT
  for node in $OSC_LADDER_TAPS; do signals="$signals v(xvco.xcore_a.$node)"; done
  osc_settled_means "$1" "$signals" | awk -v tail="$OSC_TAIL_CURRENT" -v want="$(echo $OSC_LADDER_TAPS | wc -w)" '
    $1 == tail { current = $2; found = 1; next }
    { taps += $2; n++ }
    END { if (!found || n != want) exit 1; printf "%.9g %.9g\n", current, taps }' ||
    { echo "no tail current or taps in $1" >&2; exit 1; }
}

# osc_push_static NAME CODE DUAL VCTRL TRIM: "PATH HZ_PER_V TAIL_A_PER_V TAPS_V_PER_V" for each
# path
osc_push_static() {
  local name=$1 code=$2 dual=$3 vctrl=$4 trim=$5 path up down
  for path in $OSC_PATHS; do
    OSC_PATH=$path
    OSC_PATH_OFFSET=$OSC_PUSH_V
    up=$(osc_freq "${name}_${path}_up" "$code" "$dual" "$vctrl" "$trim" 50)
    up="$up $(osc_tail_taps "${name}_${path}_up")"
    OSC_PATH_OFFSET=-$OSC_PUSH_V
    down=$(osc_freq "${name}_${path}_down" "$code" "$dual" "$vctrl" "$trim" 50)
    down="$down $(osc_tail_taps "${name}_${path}_down")"
    OSC_PATH=""
    OSC_PATH_OFFSET=0
    echo "$up $down" | awk -v p="$path" -v v=$OSC_PUSH_V '{
      printf "%s %.6g %.6g %.6g\n", p, ($1 - $4) / (2 * v), ($2 - $5) / (2 * v), ($3 - $6) / (2 * v) }'
  done
}

# osc_core_gain NAME NAME_NEXT: "G_HZ_PER_A Z_OHM" of the swinging core, from two settled runs at
# adjacent trim codes: frequency and core A's tail node against core A's tail current
osc_core_gain() {
  local first second
  first=$(osc_settled_means "$1" "$OSC_TAIL_CURRENT v(xvco.xcore_a.top)") || exit 1
  second=$(osc_settled_means "$2" "$OSC_TAIL_CURRENT v(xvco.xcore_a.top)") || exit 1
  printf '%s\n%s\n' "$first" "$second" | awk -v fa="$(osc_freq_of "$1")" -v fb="$(osc_freq_of "$2")" \
      -v tail="$OSC_TAIL_CURRENT" '
    NR <= 2 { value[($1 == tail) ? "ia" : "va"] = $2; next }
    { value[($1 == tail) ? "ib" : "vb"] = $2 }
    END {
      if (!("ia" in value) || !("ib" in value) || !("va" in value) || !("vb" in value)) {
        print "no tail current or tail node in the gain runs" > "/dev/stderr"; exit 1 }
      d = value["ib"] - value["ia"]
      if (d * d < 1e-12) { print "the two trim codes give the same tail current" > "/dev/stderr"; exit 1 }
      printf "%.6g %.6g\n", (fb - fa) / d, (value["vb"] - value["va"]) / d }'
}

# osc_push_transfer NAME CODE DUAL VCTRL TRIM SETTLED: runs NAME.sp from osc_paths.sp with the
# tail nodes held at their means over the settled run SETTLED, which writes NAME.transfer
osc_push_transfer() {
  local name=$1 code=$2 dual=$3 vctrl=$4 trim=$5 settled=$6 nodes="" node controls top tones
  osc_split_netlist
  osc_held_netlist
  top=$(osc_settled_means "$settled" "v(xvco.xcore_a.top)" | awk '{ print $2 }')
  [ -n "$top" ] || { echo "no tail node in $settled" >&2; exit 1; }
  mapfile -t controls < <(osc_level_fields T "$trim" 5; osc_level_fields C "$code" 6)
  for node in $OSC_LADDER_NODES; do nodes="$nodes xvco.xcore_a.$node"; done

  # 1 Hz, the tones and the check's tone, ascending, in pairs of a sweep's two ends
  tones=$(printf '%s\n' 1 $(osc_tones) $OSC_TONE_HZ | sort -g | awk '{ printf "%s%s", $0, (NR % 2) ? " " : "\n" }
    END { if (NR % 2) { print "an odd number of transfer frequencies" > "/dev/stderr"; exit 1 } }') || exit 1
  osc_fill osc_paths.sp "$name.sp" NAME="$name" CODE="$code" DUAL="$dual" VCTRL="$vctrl" \
    TRIM="$trim" STDCELLS="$OSC_KIT_CELLS" LADDER_NODES="$nodes" \
    TONES_LOW="$(echo "$tones" | awk '{ printf "%s ", $1 }')" TONES_HIGH="$(echo "$tones" | awk '{ printf "%s ", $2 }')" \
    TAIL_CURRENT="$OSC_TAIL_CURRENT" MIRROR="$OSC_LADDER_MIRROR" "${controls[@]}" \
    DUAL_LEVEL="$([ "$dual" = 1 ] && echo '{vdd}' || echo 0)" TOP_A="$top"
  rm -f "$name.transfer"
  osc_run_spice "$name.sp"
  [ -f "$name.transfer" ] || { echo "$name wrote no transfer lines" >&2; exit 1; }
  # four supply paths and the held tail node, 14 frequencies, the tail and each ladder node
  if [ "$(wc -l < "$name.transfer")" != $((5 * 14 * (1 + $(echo $OSC_LADDER_NODES | wc -w)))) ]; then
    echo "$name: the transfer run printed $(wc -l < "$name.transfer") lines" >&2
    exit 1
  fi
}

# osc_held_netlist: osc_cells_held.spice and osc_vco_held.spice, the bench's copies with each
# core's tail node brought out as a pin (top_a, top_b)
osc_held_netlist() {
  [ -s osc_cells_held.spice ] && [ -s osc_vco_held.spice ] && return 0
  awk -v node="$OSC_TAIL_NODE" '
    tolower($1) == ".subckt" && $2 == "vco_core" { print $0 " " node; found = 1; next }
    { print }
    END { if (!found) { print "no vco_core in osc_cells.spice" > "/dev/stderr"; exit 1 } }
  ' osc_cells.spice > osc_cells_held.spice || { rm -f osc_cells_held.spice; exit 1; }
  awk '
    tolower($1) == ".subckt" && $2 == "vco" { print $0 " top_a top_b"; top++; next }
    $1 ~ /^x/ && $NF == "vco_core" { $NF = "top_" substr($1, length($1)) " vco_core"; name[substr($1, length($1))]++ }
    { print }
    END { if (top != 1 || name["a"] != 1 || name["b"] != 1) {
      print "osc_vco.spice: expected one vco and the cores xcore_a and xcore_b" > "/dev/stderr"; exit 1 } }
  ' osc_vco.spice > osc_vco_held.spice || { rm -f osc_vco_held.spice; exit 1; }
}

# osc_push_sum STATIC_FILE TRANSFER_FILE TONES "G Z": a line "TONE_HZ RE IM" of the pushing at
# each tone (Hz/V), followed by the real and imaginary parts of the tail, ladder, cores and bias
# paths
osc_push_sum() {
  awk -v tones="$3" -v paths="$OSC_PATHS" -v gain="${4% *}" -v ohm="${4#* }" -v taps="$OSC_LADDER_TAPS" '
    function bad(text) { print text > "/dev/stderr"; failed = 1; exit 1 }
    function get(src, f, q, part,   key) {
      key = src SUBSEP f SUBSEP q
      if (!(key in re)) bad("no transfer of " q " from " src " at " f " Hz")
      return part == "re" ? re[key] : im[key]
    }
    # sum of the taps from one source at one frequency, as tre and tim
    function tapsum(src, f,   k) {
      tre = 0; tim = 0
      for (k = 1; k <= ntap; k++) { tre += get(src, f, tapname[k], "re"); tim += get(src, f, tapname[k], "im") }
    }
    # closed-loop tail current and taps of one path at one frequency, as ire, iim, sre, sim
    function closed(src, f,   yre, yim, hre, him, dre, dim, d, tre0, tim0) {
      yre = get(src, f, "tail", "re"); yim = get(src, f, "tail", "im")
      hre = get("vhold", f, "tail", "re"); him = get("vhold", f, "tail", "im")
      dre = 1 - hre * ohm; dim = -him * ohm; d = dre ^ 2 + dim ^ 2
      ire = (yre * dre + yim * dim) / d; iim = (yim * dre - yre * dim) / d
      tapsum(src, f); tre0 = tre; tim0 = tim
      tapsum("vhold", f)
      sre = tre0 + ohm * (tre * ire - tim * iim); sim = tim0 + ohm * (tre * iim + tim * ire)
    }
    FILENAME == ARGV[1] {
      if (NF != 4 || $2 + 0 != $2 || $3 + 0 != $3 || $4 + 0 != $4) bad("garbled static line: " $0)
      static[$1] = $2; current[$1] = $3; tapmove[$1] = $4; next
    }
    $1 != "transfer" || NF != 6 || $5 + 0 != $5 || $6 + 0 != $6 { bad("garbled transfer line: " $0) }
    {
      q = $4; sub(/.*\./, "", q)
      key = $2 SUBSEP sprintf("%.4g", $3) SUBSEP q
      re[key] = $5; im[key] = $6
    }
    END {
      if (failed) exit 1
      if (gain + 0 != gain || gain == 0) bad("no gain from tail current to frequency")
      if (ohm + 0 != ohm) bad("no tail node response")
      ntap = split(taps, tapname, " ")
      n = split(paths, list, " ")
      for (k = 1; k <= n; k++) if (!(list[k] in static)) bad("no static pushing of the " list[k] " path")
      if (tapmove["ladder"] ^ 2 < 1e-10) bad("the ladder path does not move the taps")
      weight = (static["ladder"] - gain * current["ladder"]) / tapmove["ladder"]
      source["tail"] = "vtail"; source["ladder"] = "vladder"; source["cores"] = "vsup"; source["bias"] = "vaux"
      count = split(tones, wanted, " ")
      for (t = 1; t <= count; t++) {
        f = sprintf("%.4g", wanted[t])
        sum_re = 0; sum_im = 0; line = ""
        for (k = 1; k <= n; k++) {
          p = list[k]
          closed(source[p], f)
          pre = static[p] - gain * current[p] - weight * tapmove[p] + gain * ire + weight * sre
          pim = gain * iim + weight * sim
          sum_re += pre; sum_im += pim
          line = line sprintf(" %.6g %.6g", pre, pim)
        }
        printf "%.4g %.6g %.6g%s\n", f, sum_re, sum_im, line
      }
    }' "$1" "$2"
}

# osc_push_worst PUSH_FILE: the largest magnitude over the tones, with the sign of its real part
osc_push_worst() {
  awk '{ m = sqrt($2 ^ 2 + $3 ^ 2); if (m >= worst) { worst = m; sign = ($2 < 0) ? -1 : 1 } n++ }
    END { if (n != 12) { print "expected 12 tones" > "/dev/stderr"; exit 1 }; printf "%.6g\n", sign * worst }' "$1"
}

# osc_push_tone NAME CODE DUAL VCTRL TRIM [PRESET]: "RE IM" of the pushing that one transient
# with a sine on every VDD path reads, from PRESET or else the settled run of the same settings
# without the tone. The last two periods of the tone must agree within OSC_TONE_TOL of the
# pushing, or the run goes on by one period, up to OSC_TONE_PERIODS_LIMIT periods.
osc_push_tone() {
  local name=$1 code=$2 dual=$3 vctrl=$4 trim=$5 preset=${6:-} stop period last verdict window
  [ -n "$preset" ] || preset=$(osc_preset_for "$dual" "$code" "$vctrl" "$trim" | head -1)
  if [ -z "$preset" ] || ! grep -q "^code = $code\$" "$preset" || ! grep -q "^trim = $trim\$" "$preset" ||
      ! grep -q "^vctrl = $vctrl\$" "$preset"; then
    echo "$name: no settled run of code $code trim $trim to start the tone from" >&2
    exit 1
  fi
  period=$(awk -v f=$OSC_TONE_HZ 'BEGIN { printf "%.6g", 1 / f }')
  stop=$(awk -v l=$OSC_TONE_LEAD -v p="$period" -v n=$OSC_TONE_PERIODS_LIMIT 'BEGIN { printf "%.6g", l + n * p }')
  osc_initial "$code" "$dual" "$trim" "$preset" > "$name.ic"
  osc_paused_commands "$name" tone "$(awk -v l=$OSC_TONE_LEAD -v p="$period" 'BEGIN { printf "%.6g", l + 2 * p }')" \
    "$period" $((OSC_TONE_PERIODS_LIMIT - 2)) "$period" > "$name.control"
  OSC_TONE="$OSC_TONE_HZ $OSC_TONE_AMPLITUDE" OSC_RUN_FILE=$name.control \
    osc_deck "$name" "$code" "$dual" "$vctrl" "$trim" 50 "$stop" "$name.ic"
  osc_run_spice "$name.sp"
  while read last verdict; do
    if [ "$verdict" = 1 ]; then break; fi
    if [ "$verdict" != 0 ]; then
      echo "$name: the tone's windows could not be measured at $last s" >&2
      exit 1
    fi
    echo "$name: the two periods of the tone before $last s disagree" >&2
  done < <(awk '$1 == "osc" && $2 == "verdict" { print $3, $4 }' "$name.log")
  if [ "$verdict" != 1 ]; then
    echo "$name has not settled within $OSC_TONE_PERIODS_LIMIT periods of the tone" >&2
    exit 1
  fi
  # Both periods together; the supply's sine is sin(2 pi f t), so the deviation in phase with
  # it over the tone's amplitude is the real part
  window=$("$MEAS" fm "$name.dat" --signal 'v(ap)' --minus 'v(an)' --freq $OSC_TONE_HZ \
    --from "$(awk -v t="$last" -v p="$period" 'BEGIN { print t - 2 * p }')" --to "$last")
  awk -v s="$(osc_value "$window" fm_sin_hz)" -v c="$(osc_value "$window" fm_cos_hz)" \
    -v a=$OSC_TONE_AMPLITUDE 'BEGIN { printf "%.6g %.6g\n", s / a, c / a }'
}

# DETECTOR DECISION (R3-4)
# The logic raises the tail code one step at a time and keeps the code below the first at which
# amp_hi is set, about 190 ns after each step. Here each code is held for OSC_DETECTOR_HOLD from
# a settled run at that code, and amp_hi is read over the last 5 ns. While amp_hi still moves
# there, the code runs again with a hold twice as long, up to the logic's own wait, and later
# codes keep the longer hold. The trim is the code that leaves amp_hi low below one that sets
# it. Every code is read from its own settled start, because a code held just after a step has
# had less time to decide.
OSC_DETECTOR_HOLD=50e-9
OSC_DETECTOR_HOLD_LIMIT=200e-9

# osc_detector_level NAME FROM TO SUPPLY: 1 when amp_hi stays high over the window, 0 when it
# stays low, nothing when it moves
osc_detector_level() {
  awk -v from="$2" -v to="$3" -v vdd="$4" '
    NR == 1 { for (k = 1; k <= NF; k++) if ($k == "v(amp_hi)") column = k; next }
    $1 < from || $1 > to { next }
    { n++; if ($column > 0.9 * vdd) high++; if ($column < 0.1 * vdd) low++ }
    END {
      if (!column || n < 10) { print "no amp_hi in the window" > "/dev/stderr"; exit 1 }
      if (high == n) print 1
      else if (low == n) print 0
    }' "$1.dat"
}

# osc_hold_commands HOLD SUPPLY: control lines for a held run that pauses at HOLD, reads amp_hi
# over the last 5 ns as osc_detector_level does, and goes on to twice the hold while it moves,
# up to OSC_DETECTOR_HOLD_LIMIT, where the deck's own stop lies.
osc_hold_commands() {
  awk -v hold="$1" -v vdd="$2" -v limit=$OSC_DETECTOR_HOLD_LIMIT 'BEGIN {
    depth = 0
    while (1) {
      pad = sprintf("%" (2 * depth) "s", "")
      if (hold < limit) print pad "stop when time > " hold
      print pad (depth == 0 ? "run" : "resume")
      if (hold < limit) print pad "echo \"osc pause\""
      printf "%slet inside = time ge %.6g and time le %.6g\n", pad, hold - 5e-9, hold
      print pad "let top = vecmax(v(amp_hi) * inside)"
      print pad "let bottom = vecmin(v(amp_hi) + 10 * (1 - inside))"
      printf "%sif bottom le %.6g and top ge %.6g\n", pad, 0.9 * vdd, 0.1 * vdd
      print pad "  echo \"osc hold " hold " moving\""
      next_hold = 2 * hold
      if (next_hold > limit) break
      print pad "  delete all"
      hold = next_hold
      depth++
    }
    for (; depth >= 0; depth--) { print sprintf("%" (2 * depth) "s", "") "end" }
  }'
}

# osc_trim_ramp NAME CODE DUAL VCTRL GUESS SUPPLY: the final trim at this code as the detector
# decides it, starting the search at GUESS
osc_trim_ramp() {
  local name=$1 code=$2 dual=$3 vctrl=$4 trim=$5 supply=$6 preset hold run reading log_hold
  declare -A level=()
  hold=$OSC_DETECTOR_HOLD
  while :; do
    osc_run "${name}_$trim" "$code" "$dual" "$vctrl" "$trim" 50
    preset=$(osc_preset_for "$dual" "$code" "$vctrl" "$trim" | head -1)
    run="${name}_hold_$trim"
    osc_initial "$code" "$dual" "$trim" "$preset" > "$run.ic"

    # One run per code: it pauses at the hold and goes on while amp_hi moves. ngspice puts a
    # time point on each pause, so the record after a pause differs from that of a run started
    # again with the longer hold only in the numerical noise.
    osc_hold_commands "$hold" "$supply" > "$run.control"
    OSC_RUN_FILE=$run.control osc_deck "$run" "$code" "$dual" "$vctrl" "$trim" 50 $OSC_DETECTOR_HOLD_LIMIT "$run.ic"
    if ! osc_ngspice "$run.sp" "$run.log"; then
      echo "ngspice failed on $run.sp, see $SIGNOFF_DIR/$run.log" >&2
      tail -20 "$run.log" >&2
      exit 1
    fi
    osc_check_log "$run.log"
    for log_hold in $(awk '$1 == "osc" && $2 == "hold" && $4 == "moving" { print $3 }' "$run.log"); do
      echo "mode $dual code $code: amp_hi moving at trim $trim after $log_hold s" >&2
      hold=$(awk -v h="$log_hold" 'BEGIN { printf "%.6g", 2 * h }')
    done
    if awk -v h="$hold" -v l=$OSC_DETECTOR_HOLD_LIMIT 'BEGIN { exit !(h > l) }'; then
      echo "$name: amp_hi has not settled within $OSC_DETECTOR_HOLD_LIMIT s of the start" >&2
      exit 1
    fi
    reading=$(osc_detector_level "$run" "$(awk -v h="$hold" 'BEGIN { print h - 5e-9 }')" "$hold" "$supply")

    # The held run's last two windows, with its servo and ladder far more settled than in a
    # short run, start the supply tone's run at the final trim
    osc_keep_preset "$run" "$code" "$dual" "$vctrl" "$trim" \
      "$(awk -v h="$hold" -v f=$OSC_NOMINAL_HZ -v n=$OSC_WINDOW 'BEGIN { print h - 2 * n / f }')" \
      "$hold" "$run.held" "$preset"
    echo "mode $dual code $code: amp_hi ${reading:-moving} at trim $trim after $hold s" >&2
    if [ -z "$reading" ]; then
      echo "$run: amp_hi moves in its record at $hold s, where the run read it settled" >&2
      exit 1
    fi
    level[$trim]=$reading

    if [ "$reading" = 1 ]; then
      if [ "$trim" -le 0 ]; then echo 0; return; fi
      if [ "${level[$((trim - 1))]:-}" = 0 ]; then echo $((trim - 1)); return; fi
      trim=$((trim - 1))
    else
      if [ "$trim" -ge 31 ]; then echo 31; return; fi
      if [ "${level[$((trim + 1))]:-}" = 1 ]; then echo "$trim"; return; fi
      trim=$((trim + 1))
    fi
  done
}
