#!/bin/bash
# Writes the README's CPU tables from a sign-off run's bench logs: each bench's CPU time at each
# corner (mismatch samples as their range and sum), then the largest stages of the whole run.
# Every figure is one that a bench printed on its "cpu by stage" and "cpu" lines.
set -euo pipefail

run=${1:-build/signoff/aboc/spec}
[ -d "$run" ] || { echo "cpu_table: no run folder $run" >&2; exit 1; }
logs=$(find "$run" -mindepth 3 -maxdepth 3 -name command.log | sort)
[ -n "$logs" ] || { echo "cpu_table: no command.log under $run" >&2; exit 1; }

rows=$(for log in $logs; do
  folder=$(dirname "$log")
  bench=$(basename "$(dirname "$folder")")
  place=$(basename "$folder")
  total=$(awk '$1 == "cpu_s" && $2 == "=" { v = $3 } END { if (v == "") exit 1; print v }' "$log") ||
    { echo "cpu_table: no cpu_s in $log" >&2; exit 1; }
  stages=$(grep -m1 ': cpu by stage: ' "$log" | sed 's/.*: cpu by stage: //') ||
    { echo "cpu_table: no cpu by stage in $log" >&2; exit 1; }
  printf '%s\t%s\t%s\t%s\n' "$bench" "$place" "$total" "$stages"
done)
printf '%s\n' "$rows" | awk -F'\t' '
  function corner_of(place) { sub(/_sample_[0-9]+$/, "", place); return place }
  {
    bench = $1; place = $2; cpu = $3
    if (!(bench in seen)) { order[++benches] = bench; seen[bench] = 1 }
    if (place ~ /_sample_/) {
      samples[bench]++; sample_sum[bench] += cpu
      if (!(bench in low) || cpu < low[bench]) low[bench] = cpu
      if (!(bench in high) || cpu > high[bench]) high[bench] = cpu
    } else cell[bench, place] = cpu
    total += cpu
    n = split($4, part, ", ")
    for (k = 1; k <= n; k++) {
      item = part[k]; sub(/ s$/, "", item)
      value = item; sub(/.* /, "", value); name = item; sub(/ [^ ]*$/, "", name)
      key = bench " " name
      stage[key] += value
    }
  }
  END {
    print "| bench | tt | ss_hot | ff_cold | mismatch samples at tt |"
    print "|---|---|---|---|---|"
    for (b = 1; b <= benches; b++) {
      bench = order[b]
      line = "| `" bench "`"
      for (c = 1; c <= 3; c++) {
        corner = (c == 1) ? "tt" : (c == 2) ? "ss_hot" : "ff_cold"
        line = line " |" (((bench, corner) in cell) ? sprintf(" %.0f", cell[bench, corner]) : "")
      }
      if (samples[bench] > 0)
        line = line sprintf(" | %d samples, %.0f to %.0f each, %.0f in all |", samples[bench], low[bench], high[bench], sample_sum[bench])
      else line = line " | |"
      print line
    }
    printf "\nAll benches: %.0f s (%.1f core-minutes).\n\n", total, total / 60
    print "| largest stages, summed over corners and samples | CPU (s) |"
    print "|---|---|"
    for (key in stage) list[++count] = key
    for (i = 1; i <= count; i++)
      for (j = i + 1; j <= count; j++)
        if (stage[list[j]] > stage[list[i]]) { t = list[i]; list[i] = list[j]; list[j] = t }
    for (i = 1; i <= 5 && i <= count; i++) {
      split(list[i], part, " ")
      name = list[i]; sub(/^[^ ]* /, "", name)
      printf "| `%s`, %s | %.0f |\n", part[1], name, stage[list[i]]
    }
  }'
