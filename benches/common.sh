# Sourced by the bench scripts. Each bench runs in $SIGNOFF_DIR, each ngspice job with one
# thread, because signoff runs benches side by side. A bench runs one job at a time, or one in
# each of its lanes (below).

set -eu

: "${SIGNOFF_HEADER:?run the bench through signoff}"
: "${SIGNOFF_NETLIST:?run the bench through signoff}"
: "${SIGNOFF_DIR:?run the bench through signoff}"
: "${SIGNOFF_CORNER:?run the bench through signoff}"

ROOT=$(pwd)
MEAS="$ROOT/build/bin/aboc_meas"
BENCH=$(basename "$0" .sh)
cd "$SIGNOFF_DIR"

# CPU TIME BY STAGE (R3-8, R5-1)
# User and system time of the script and of every child it has waited for, ngspice included.
# times runs in this shell, because in a command substitution it would read the subshell's own.
# stage NAME closes the running stage and opens NAME; a name used twice adds up. At exit the
# bench prints its CPU time by stage, and the figure cpu_s only when it exits 0.
bench_start=$SECONDS
stage_name="set-up"
stage_mark=0
: > bench_stages.txt
lane_name=""
cpu_now() {
  times > "bench_times${lane_name:+_$lane_name}.txt"
  cpu=$(awk '{ for (k = 1; k <= NF; k++) { split($k, part, "m"); sub(/s$/, "", part[2])
               total += part[1] * 60 + part[2] } } END { printf "%.1f", total }' "bench_times${lane_name:+_$lane_name}.txt")
}
stage() {
  cpu_now
  [ -z "$stage_name" ] ||
    awk -v name="$stage_name" -v a="$stage_mark" -v b="$cpu" 'BEGIN { printf "%s\t%.1f\n", name, b - a }' >> bench_stages.txt
  stage_name=$1
  stage_mark=$cpu
}
bench_times() {
  local status=$?
  stage ""
  echo "$BENCH at $SIGNOFF_CORNER: cpu by stage: $(awk -F'\t' '
    !($1 in sum) { order[++n] = $1 } { sum[$1] += $2 }
    END { for (k = 1; k <= n; k++) printf "%s%s %.1f s", (k > 1) ? ", " : "", order[k], sum[order[k]] }' bench_stages.txt)" >&2
  echo "$BENCH at $SIGNOFF_CORNER: cpu $cpu s, wall $((SECONDS - bench_start)) s" >&2
  if [ $status = 0 ]; then
    printf 'cpu_s = %s\n' "$cpu"
  fi
}
trap bench_times EXIT

# LANES
# Parts of a bench that share no run and no file run side by side, each in a lane: a background
# subshell that keeps its own CPU by stage (a subshell's times start from zero) and hands its
# results back as shell assignments in lane_NAME.vars. The script starts its lanes with lane,
# then does nothing but wait in lanes_wait, so its own stages hold none of the lanes' CPU, which
# its total takes in as each lane ends. A lane that fails stops the others and the bench.
lane_pids=""
# lane NAME VARIABLES FUNCTION [ARGS...]: FUNCTION in a lane; VARIABLES (one word, comma
# separated) are the results it hands back. Its own names start with lane_, because a shell
# function sees its caller's locals, and the lane's functions set names such as name.
lane() {
  local lane_label=$1 lane_results=$2 lane_result
  shift 2
  stage ""
  (
    trap - EXIT
    lane_name=$lane_label
    lane_pids=""
    stage_name=""
    stage_mark=0
    "$@"
    stage ""
    for lane_result in ${lane_results//,/ }; do
      printf '%s=%q\n' "$lane_result" "${!lane_result}"
    done > "lane_$lane_label.vars.new"
    mv "lane_$lane_label.vars.new" "lane_$lane_label.vars"
  ) &
  lane_pids="$lane_pids $!:$lane_label"
}
# lane_kill PID: a process and everything under it
lane_kill() {
  local child
  for child in $(pgrep -P "$1" || true); do lane_kill "$child"; done
  kill "$1" 2> /dev/null || true
}
# lanes_wait: waits for every lane, in the order they end; the caller then sources each
# lane_NAME.vars at its top level
lanes_wait() {
  local entry pids="" ended status failed=""
  for entry in $lane_pids; do pids="$pids ${entry%%:*}"; done
  while [ -n "${pids// /}" ]; do
    status=0
    wait -n -p ended $pids || status=$?
    pids=$(echo " $pids " | sed "s/ $ended / /")
    [ "$status" = 0 ] && continue
    for entry in $lane_pids; do
      if [ "${entry%%:*}" = "$ended" ]; then failed=${entry#*:}; fi
    done
    for entry in $pids; do lane_kill "$entry"; done
    for entry in $pids; do wait "$entry" 2> /dev/null || true; done
    break
  done
  lane_pids=""
  if [ -n "$failed" ]; then
    echo "$BENCH: lane $failed failed" >&2
    exit 1
  fi
}

# Same front-end settings signoff gives its own decks
cat > .spiceinit <<'INIT'
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
INIT

# Deck header: corner models first, then the cells under test
cat "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST" > cells_and_corner.spice

# run_spice DECK: batch run; any error, or a measure that failed, stops the bench
run_spice() {
  deck=$1
  log=${deck%.*}.log
  if ! ngspice -b "$deck" > "$log" 2>&1; then
    echo "ngspice failed on $deck, see $SIGNOFF_DIR/$log" >&2
    tail -20 "$log" >&2
    exit 1
  fi
  check_spice_log "$log"
}

# check_spice_log LOG: stops the bench on any error that ngspice wrote to LOG
check_spice_log() {
  if grep -qiE '^(error|.*fatal)|measure.*failed|failed to meas|no such vector|simulation interrupted|timestep too small' "$1"; then
    echo "ngspice reported an error, see $SIGNOFF_DIR/$1" >&2
    grep -iE 'error|fatal|failed|no such vector|interrupted|timestep too small' "$1" | head -10 >&2
    exit 1
  fi
}

# KIT STANDARD CELLS
# Parsing the kit's whole cell library costs about 0.4 s of every ngspice run, so the decks
# include a copy of only the cells that the benches, the top levels and the netlist name
KIT_LIBRARY=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
KIT_CELLS=$SIGNOFF_DIR/kit_cells.spice
[ -f "$KIT_LIBRARY" ] || { echo "no $KIT_LIBRARY" >&2; exit 1; }
cat "$ROOT"/benches/*.sp "$ROOT"/benches/*.sh "$ROOT"/benches/standin/*.spice "$ROOT"/top/*.spice \
  cells_and_corner.spice | grep -oE 'sky130_fd_sc_hd__[a-z0-9_]+' | sort -u > kit_cells.names
awk 'FILENAME == ARGV[1] { want[$1] = 1; next }
  tolower($1) == ".subckt" { take = ($2 in want); if (take) found[$2] = 1 }
  take { print }
  tolower($1) == ".ends" { take = 0 }
  END { for (cell in want) if (!(cell in found)) { print "no " cell " in the kit library" > "/dev/stderr"; bad = 1 }
        exit bad }' kit_cells.names "$KIT_LIBRARY" > "$KIT_CELLS" || exit 1

# calc EXPRESSION: awk arithmetic, printed to six significant digits
calc() { awk "BEGIN { printf \"%.6g\", $1 }"; }

# fill DECK OUT KEY=VALUE...: the committed deck benches/DECK with its @KEY@ fields filled in,
# and @STDCELLS@ and @TOP@ always; a field left unfilled stops the bench
fill() {
  local deck=$1 out=$2 pair script=""
  shift 2
  for pair in "$@"; do
    script="$script;s#@${pair%%=*}@#${pair#*=}#g"
  done
  sed -e "s#@STDCELLS@#$KIT_CELLS#g" -e "s#@TOP@#$ROOT/top#g" -e "${script#;}" "$ROOT/benches/$deck" > "$out"
  if grep -q '@[A-Z_0-9]*@' "$out"; then
    echo "unfilled field in $out: $(grep -o '@[A-Z_0-9]*@' "$out" | head -1)" >&2
    exit 1
  fi
}

# figure NAME VALUE: one line that signoff reads
figure() {
  printf '%s = %s\n' "$1" "$2"
}

# measure KIND FILE NAME ARGS...: one value from aboc_meas, or stop the bench
measure() {
  kind=$1; file=$2; name=$3; shift 3
  value=$("$MEAS" "$kind" "$file" "$@" | awk -v n="$name" '$1 == n {print $3}')
  if [ -z "$value" ]; then
    echo "aboc_meas $kind gave no $name for $file $*" >&2
    exit 1
  fi
  echo "$value"
}
