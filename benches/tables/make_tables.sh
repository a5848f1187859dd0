#!/usr/bin/env bash
set -euo pipefail

: "${PDK_ROOT:?PDK_ROOT must point at the directory that holds sky130A}"
ROOT=$(cd "$(dirname "$0")/../.." && pwd)
DECKS=$ROOT/benches/tables
RUN=$ROOT/build/tables
OUT=$ROOT/doc/tables
COMBINED=$PDK_ROOT/sky130A/libs.tech/combined
STDCELLS=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
CORNERS=${*:-tt ss_hot ff_cold}
DEVICES="nfet_01v8 pfet_01v8 nfet_01v8_lvt pfet_01v8_lvt"
CELLS="sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__inv_4 inv_custom"
started=$(date +%s)

# CORNER SETTINGS
# corner: fet section, res and cap parameter files, rescap file, temperature
corner_settings() {
  case $1 in
    tt)      echo "tt nom nom res_typical__cap_typical 27" ;;
    ss_hot)  echo "ss high high res_high__cap_high 125" ;;
    ff_cold) echo "ff low low res_low__cap_low -40" ;;
    *) echo "unknown corner $1" >&2; return 1 ;;
  esac
}

corner_temp() { corner_settings "$1" | cut -d' ' -f5; }

# Same file list as the signoff header, with the kit path expanded here
write_header() {
  local corner=$1 file=$2 fet res cap rescap temp
  read -r fet res cap rescap temp < <(corner_settings "$corner")
  {
    echo "* $corner"
    echo ".param MC_MM_SWITCH=0"
    echo ".param MC_PR_SWITCH=0"
    echo ".param corner_factor=1"
    echo ".param process_mc_factor=1"
    echo ".param mismatch_factor=1"
    for part in parameters_fet_$fet parameters_res_$res parameters_cap_$cap models_global \
                models_fet models_bjt models_diodes models_resistors models_capacitors; do
      echo ".include $COMBINED/continuous/$part.spice"
    done
    echo ".include $COMBINED/corners/$fet.spice"
    echo ".include $COMBINED/corners/$fet/specialized_cells.spice"
    echo ".include $COMBINED/rescap/$rescap.spice"
    echo ".include $COMBINED/rescap/${rescap}__lin.spice"
    echo ".temp $temp"
  } > "$file"
}

# RUN ONE DECK
# job: corner kind item; each job gets its own folder so the raw files never mix
run_job() {
  local corner=$1 kind=$2 item=$3 folder=$RUN/$1/$3 sign=1 lengths
  mkdir -p "$folder"
  cp "$RUN/$corner/corner.spice" "$RUN/.spiceinit" "$folder/"
  rm -f "$folder/${kind}_raw.txt"
  case $item in pfet*) sign=-1 ;; esac
  lengths=(0.15 0.3 0.5 1.0)
  # The kit bins pfet_01v8_lvt from L = 0.35 um only
  [ "$item" = pfet_01v8_lvt ] && lengths=(0.35 0.5 0.7 1.0)

  if [ "$kind" = gmid ]; then
    sed "s/@device@/$item/g; s/@sign@/$sign/g; s/@len1@/${lengths[0]}/g; s/@len2@/${lengths[1]}/g;
         s/@len3@/${lengths[2]}/g; s/@len4@/${lengths[3]}/g" "$DECKS/gmid.sp" > "$folder/gmid.sp"
  else
    sed "s/@cell@/$item/g; s|@stdcells@|$STDCELLS|g" "$DECKS/delay.sp" > "$folder/delay.sp"
  fi

  cd "$folder"
  if ! ngspice -b "$kind.sp" > "$kind.log" 2>&1; then
    echo "ngspice failed on $folder/$kind.sp" >&2
    tail -20 "$kind.log" >&2
    return 1
  fi
  if grep -qiE 'error|fatal|failed|no such vector|interrupted|timestep too small' "$kind.log"; then
    echo "ngspice reported a problem in $folder/$kind.log" >&2
    grep -iE 'error|fatal|failed|no such vector|interrupted|timestep too small' "$kind.log" | head -10 >&2
    return 1
  fi
}

# TABLES
# gm/ID sweep: device L vgs id gm gds cgg vdsat, W = 5 um
gmid_tables() {
  local corner=$1 temp raw=$RUN/$1/gmid_raw.txt
  temp=$(corner_temp "$corner")

  awk -v first="# benches/tables/gmid.sp run by benches/tables/make_tables.sh, corner $corner ($temp C), W = 5 um, |VDS| = 0.9 V, VSB = 0" '
    BEGIN { print first; print "device,L_um,VGS_V,ID_per_W_uA_um,gm_over_ID_per_V,gm_over_gds,fT_GHz,VDSAT_V" }
    {
      printf "%s,%s,%.2f,%.4g,%.4g,%.4g,%.4g,%.4g\n", $1, $2, $3, $4*1e6/5, \
        ($4 > 0 ? $5/$4 : 0), ($6 > 0 ? $5/$6 : 0), $5/(2*3.14159265358979*$7)/1e9, $8
    }' "$raw" > "$OUT/gmid_$corner.csv"

  awk -v first="Made by benches/tables/make_tables.sh from benches/tables/gmid.sp at corner $corner ($temp C)." '
    function interpolate(target,    k, a, b, f) {
      # Walk down from strong inversion and stop where gm/ID turns over. Short pfets have a
      # second leakage branch at low VGS whose gm/ID rises again and means nothing for sizing.
      peak = ratio[n]
      for (k = n; k > 1; k--) {
        a = ratio[k]; b = ratio[k-1]
        if (b < a) return 0
        peak = b
        if ((a - target) * (b - target) <= 0 && a != b) {
          f = (target - a) / (b - a)
          vgs_at = vgs[k] + f * (vgs[k-1] - vgs[k])
          idw_at = exp(log(idw[k]) + f * (log(idw[k-1]) - log(idw[k])))
          ft_at = exp(log(ft[k]) + f * (log(ft[k-1]) - log(ft[k])))
          gain_at = gain[k] + f * (gain[k-1] - gain[k])
          return 1
        }
      }
      return 0
    }
    function flush(    t, j) {
      if (n == 0) return
      for (j = 1; j <= ntarget; j++) {
        t = targets[j]
        if (interpolate(t))
          printf "| %s | %s | %d | %.4g | %.3g | %.3g | %.3f |\n", device, len, t, idw_at, ft_at, gain_at, vgs_at
        else
          printf "| %s | %s | %d | not reached, peak %.1f | | | |\n", device, len, t, peak
      }
      n = 0
    }
    BEGIN {
      ntarget = split("4 6 8 10 12 15 18 20", targets, " ")
      print first
      print ""
      print "| device | L (um) | gm/ID (1/V) | ID/W (uA/um) | fT (GHz) | gm/gds | VGS (V) |"
      print "|---|---|---|---|---|---|---|"
    }
    $1 != device || $2 != len { flush(); device = $1; len = $2 }
    $4 > 0 && $7 > 0 {
      n++
      vgs[n] = $3; idw[n] = $4*1e6/5; ratio[n] = $5/$4; gain[n] = $5/$6; ft[n] = $5/(2*3.14159265358979*$7)/1e9
    }
    END { flush() }' "$raw" > "$OUT/gmid_compact_$corner.md"
}

# delay sweep: cell supply trise tfall cin
delay_tables() {
  local corner=$1 temp raw=$RUN/$1/delay_raw.txt
  temp=$(corner_temp "$corner")

  awk -v first="Made by benches/tables/make_tables.sh from benches/tables/delay.sp at corner $corner ($temp C)." '
    {
      key = $1 SUBSEP sprintf("%.2f", $2)
      rise[key] = $3 * 1e12; fall[key] = $4 * 1e12; cin[key] = $5 * 1e15
      if (!($1 in seen)) { seen[$1] = 1; order[++ncell] = $1 }
    }
    function slope(cell, v, which,    lo, hi) {
      lo = cell SUBSEP sprintf("%.2f", v - 0.02); hi = cell SUBSEP sprintf("%.2f", v + 0.02)
      if (which == "rise") return (rise[hi] - rise[lo]) / 0.04
      if (which == "fall") return (fall[hi] - fall[lo]) / 0.04
      return (rise[hi] + fall[hi] - rise[lo] - fall[lo]) / 0.08
    }
    END {
      nsupply = split("1.45 1.53 1.71 1.80 1.89", supplies, " ")
      print first
      print ""
      print "## FO4 delay and input capacitance"
      print ""
      print "| cell | VDD (V) | rise (ps) | fall (ps) | mean (ps) | Cin (fF) |"
      print "|---|---|---|---|---|---|"
      for (c = 1; c <= ncell; c++)
        for (s = 1; s <= nsupply; s++) {
          key = order[c] SUBSEP supplies[s]
          printf "| %s | %s | %.1f | %.1f | %.1f | %.2f |\n", order[c], supplies[s], rise[key], fall[key], (rise[key] + fall[key]) / 2, cin[key]
        }
      print ""
      print "## Supply sensitivity"
      print ""
      print "| cell | VDD (V) | d(rise)/dV (ps/V) | d(fall)/dV (ps/V) | d(mean)/dV (ps/V) | (1/mean) d(mean)/dV (1/V) |"
      print "|---|---|---|---|---|---|"
      for (c = 1; c <= ncell; c++)
        for (s = 1; s <= 2; s++) {
          v = (s == 1 ? 1.45 : 1.71)
          key = order[c] SUBSEP sprintf("%.2f", v)
          mean = (rise[key] + fall[key]) / 2
          printf "| %s | %.2f | %.1f | %.1f | %.1f | %.3f |\n", order[c], v, slope(order[c], v, "rise"), slope(order[c], v, "fall"), slope(order[c], v, "mean"), slope(order[c], v, "mean") / mean
        }
    }' "$raw" > "$OUT/delay_$corner.md"
}

# CHECKS ON THE RAW DATA
check_raw() {
  local file=$1 fields=$2 rows=$3 got
  got=$(awk -v f="$fields" 'NF == f' "$file" | wc -l)
  if [ "$got" -ne "$rows" ] || [ "$(wc -l < "$file")" -ne "$rows" ]; then
    echo "$file has $got complete rows of $rows" >&2
    return 1
  fi
}

# RUN
for corner in $CORNERS; do corner_settings "$corner" > /dev/null; done
mkdir -p "$RUN" "$OUT"
cat > "$RUN/.spiceinit" <<'INIT'
set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
INIT

jobs_list=()
for corner in $CORNERS; do
  mkdir -p "$RUN/$corner"
  write_header "$corner" "$RUN/$corner/corner.spice"
  for cell in $CELLS; do jobs_list+=("$corner delay $cell"); done
  for device in $DEVICES; do jobs_list+=("$corner gmid $device"); done
done

# Two ngspice jobs at a time, so the other benches keep their cores
failed=0
running=0
for job in "${jobs_list[@]}"; do
  if [ "$running" -ge 2 ]; then
    wait -n || failed=1
    running=$((running - 1))
  fi
  ( run_job $job ) &
  running=$((running + 1))
done
while [ "$running" -gt 0 ]; do
  wait -n || failed=1
  running=$((running - 1))
done
[ "$failed" -eq 0 ] || { echo "a simulation failed, no tables written" >&2; exit 1; }

for corner in $CORNERS; do
  # Raw files are joined in a fixed order so the tables do not depend on job timing
  ( cd "$RUN/$corner" && for device in $DEVICES; do sort -s -k2,2g -k3,3g "$device/gmid_raw.txt"; done ) > "$RUN/$corner/gmid_raw.txt"
  ( cd "$RUN/$corner" && for cell in $CELLS; do sort -s -k2,2g "$cell/delay_raw.txt"; done ) > "$RUN/$corner/delay_raw.txt"
  check_raw "$RUN/$corner/gmid_raw.txt" 8 $((4 * 4 * 37))
  check_raw "$RUN/$corner/delay_raw.txt" 5 $((4 * 9))
  gmid_tables "$corner"
  delay_tables "$corner"
done

echo "tables written to $OUT in $(( $(date +%s) - started )) s" >&2
