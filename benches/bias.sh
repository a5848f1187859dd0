#!/bin/bash
. benches/common.sh
start=$(date +%s)

stage run
STDCELLS=$KIT_CELLS
sed "s#@STDCELLS@#$STDCELLS#" "$ROOT/benches/bias_run.sp" > bias_run.sp
run_spice bias_run.sp


# DC VALUES
stage readings
# dc NAME [FILE]: a value that ngspice printed as NAME = VALUE, from bias_op.txt by default
dc() {
  local file=${2:-bias_op.txt}
  value=$(awk -v name="$1" '$1 == name && $2 == "=" {print $3}' "$file")
  if [ -z "$value" ]; then
    echo "no $1 in $file" >&2
    exit 1
  fi
  echo "$value"
}
rref=$(dc rref_ohm bias_filter.txt)

# START-UP CHECK
# Every output, after the supply ramp (copy a, from 5 us) and after the enable step at 1 us
# (copy b, from 6 us), must stay within 10% of its DC value. Samples lie within two half
# swings of the window mean.
start_ok=1
for output in cp vco cml c2c pd reg; do
  steady=$(dc ${output}_dc)
  for copy in a:5e-6 b:6e-6; do
    name=${copy%%:*}
    from=${copy#*:}
    result=$("$MEAS" amp bias_tran.txt --signal "i(vm${name}_${output})" --from "$from" --to 10e-6)
    mean=$(echo "$result" | awk '$1 == "mean" {print $3}')
    swing=$(echo "$result" | awk '$1 == "amp_pk" {print $3}')
    if [ -z "$mean" ] || [ -z "$swing" ]; then
      echo "aboc_meas amp gave no value for i(vm${name}_${output})" >&2
      exit 1
    fi
    ok=$(awk -v m="$mean" -v s="$swing" -v d="$steady" \
      'BEGIN { e = m - d; if (e < 0) e = -e; print (d > 1e-6 && e + 2*s <= 0.1*d) ? 1 : 0 }')
    if [ "$ok" != 1 ]; then
      echo "ib_$output in copy $name: mean $mean, half swing $swing, DC $steady" >&2
      start_ok=0
    fi
  done
done

# SHUTDOWN LEAKAGE
off=$("$MEAS" amp bias_tran.txt --signal 'i(vmb_cp)' --from 0.2e-6 --to 0.9e-6 | awk '$1 == "mean" {print $3}')

# SUPPLY POWER
power=$("$MEAS" power bias_tran.txt --voltage 'v(vddb)' --current 'i(vsb)' --from 6e-6 --to 10e-6 \
  | awk '$1 == "power_w" {print $3}')
if [ -z "$off" ] || [ -z "$power" ]; then
  echo "aboc_meas gave no leakage or power value" >&2
  exit 1
fi

cp=$(dc cp_dc)
vco=$(dc vco_dc)
figure start_ok "$start_ok"
figure ib_cp_ua "$(awk -v x="$cp" 'BEGIN {printf "%.4f", x*1e6}')"
figure ib_vco_ua "$(awk -v x="$vco" 'BEGIN {printf "%.4f", x*1e6}')"
figure ib_off_na "$(awk -v x="$off" 'BEGIN {printf "%.4f", x*1e9}')"
figure rref_kohm "$(awk -v x="$rref" 'BEGIN {printf "%.4f", x*1e-3}')"
figure icp_r_v "$(awk -v i="$cp" -v r="$rref" 'BEGIN {printf "%.5f", i*r}')"
figure power_bias_mw "$(awk -v x="$power" 'BEGIN {printf "%.5f", x*1e3}')"

echo "bias bench wall time $(( $(date +%s) - start )) s" >&2
