# Sourced by the bench scripts. Each bench runs in $SIGNOFF_DIR, one ngspice
# job at a time with one thread, because signoff runs benches side by side.

set -eu

: "${SIGNOFF_HEADER:?run the bench through signoff}"
: "${SIGNOFF_NETLIST:?run the bench through signoff}"
: "${SIGNOFF_DIR:?run the bench through signoff}"
: "${SIGNOFF_CORNER:?run the bench through signoff}"

ROOT=$(pwd)
MEAS="$ROOT/build/bin/aboc_meas"
BENCH=$(basename "$0" .sh)
cd "$SIGNOFF_DIR"

# CPU TIME AT EXIT (R3-8)
# User and system time of the script and of every child it has waited for, ngspice included.
# times runs in this shell, because in a command substitution it would read the subshell's own.
# The figure is printed only when the bench exits 0.
bench_start=$SECONDS
bench_times() {
  local status=$? cpu
  times > bench_times.txt
  cpu=$(awk '{ for (k = 1; k <= NF; k++) { split($k, part, "m"); sub(/s$/, "", part[2])
               total += part[1] * 60 + part[2] } } END { printf "%.1f", total }' bench_times.txt)
  echo "$BENCH at $SIGNOFF_CORNER: cpu $cpu s, wall $((SECONDS - bench_start)) s" >&2
  if [ $status = 0 ]; then
    printf 'cpu_s = %s\n' "$cpu"
  fi
}
trap bench_times EXIT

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

# The kit's standard cells, for decks that use them
KIT_CELLS=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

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
