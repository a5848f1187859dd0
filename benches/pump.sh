#!/bin/bash
. benches/common.sh

started=$(date +%s)
LIB=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
PERIOD=8e-9

# A mismatch sample is judged on the dual-core spur alone, its only sampled row, so a sample
# run leaves out the late flag and the fallback's spur and steps its transfer run through the
# errors that set the static offset only
if grep -q 'MC_MM_SWITCH=1' cells_and_corner.spice; then
  SAMPLE=1
  echo "mismatch sample: dual-core spur and what it needs only" >&2
else
  SAMPLE=0
fi

# Dual-core pump setting, Icp = (2 + isel)*50 uA
ISEL1=1
ISEL0=0

for cell in pfd cp lpf bias_beta; do
  if ! grep -qi "^\.subckt $cell " cells_and_corner.spice; then
    echo "cell $cell is missing from the netlist" >&2
    exit 1
  fi
done
if grep -qi "^\.subckt vco_core " cells_and_corner.spice && grep -qi "^\.subckt coil " cells_and_corner.spice \
   && grep -qi "^\.subckt mode_sw " cells_and_corner.spice; then
  HAVE_VCO=1
else
  HAVE_VCO=0
  echo "vco_core, coil or mode_sw missing: cvctrl holds the pump alone" >&2
fi

# PUMP WITH ITS BIAS
# pump_cell SUFFIX: bias block, control buffers and pump, every net carrying SUFFIX.
pump_cell() {
  sfx=$1
  cat <<EOF
xbias$sfx vdd 0 en$sfx ib$sfx ibv$sfx ibm$sfx ibc$sfx ibp$sfx ibr$sfx bias_beta
xld_v$sfx ibv$sfx ibv$sfx 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xld_m$sfx ibm$sfx ibm$sfx 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xld_c$sfx ibc$sfx ibc$sfx 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xld_p$sfx ibp$sfx ibp$sfx 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xld_r$sfx ibr$sfx ibr$sfx 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xb_en$sfx bit_en 0 0 vdd vdd en$sfx sky130_fd_sc_hd__buf_1
xb_pk$sfx bit_park 0 0 vdd vdd park$sfx sky130_fd_sc_hd__buf_1
xb_s1$sfx bit_s1 0 0 vdd vdd isel1$sfx sky130_fd_sc_hd__buf_1
xb_s0$sfx bit_s0 0 0 vdd vdd isel0$sfx sky130_fd_sc_hd__buf_1
xcp$sfx vdd 0 ib$sfx up$sfx upb$sfx dn$sfx dnb$sfx park$sfx en$sfx isel1$sfx isel0$sfx vctrl$sfx cp
EOF
}

# STATIC DRIVE
# static_drive SUFFIX UP DN: holds up and dn from kit cells fed by the nets UP and DN
static_drive() {
  sfx=$1; up=$2; dn=$3
  cat <<EOF
xsu$sfx $up 0 0 vdd vdd up$sfx sky130_fd_sc_hd__buf_2
xsub$sfx $up 0 0 vdd vdd upb$sfx sky130_fd_sc_hd__inv_2
xsd$sfx $dn 0 0 vdd vdd dn$sfx sky130_fd_sc_hd__buf_2
xsdb$sfx $dn 0 0 vdd vdd dnb$sfx sky130_fd_sc_hd__inv_2
EOF
}

supplies() {
  cat <<EOF
vdd vdd 0 {vdd}
vbit_en bit_en 0 {vdd}
vbit_park bit_park 0 0
vbit_s1 bit_s1 0 {$ISEL1*vdd}
vbit_s0 bit_s0 0 {$ISEL0*vdd}
vhi hi 0 {vdd}
vlo lo 0 0
EOF
}

# PHASE DRIVE
# phase_drive SUFFIX: reference and feedback through 50 ohm into kit inverters, the PFD with
# late on a logic flip-flop, and the pump into a 50 pF plate held at 0.9 V through a kit
# resistor; the deck adds fb_src
phase_drive() {
  sfx=$1
  cat <<EOF
vref ref_src 0 pulse(0 {vdd} 6n 40p 40p 3.96n $PERIOD)
rref ref_src ref_in 50
rfb fb_src fb_in 50
xref_drv ref_in 0 0 vdd vdd ref sky130_fd_sc_hd__inv_1
xfb_drv fb_in 0 0 vdd vdd fb sky130_fd_sc_hd__inv_1
xpfd vdd 0 ref fb up$sfx upb$sfx dn$sfx dnb$sfx late$sfx pfd
xlate_load$sfx 0 late$sfx vdd 0 0 vdd vdd late_q$sfx sky130_fd_sc_hd__dfrtp_1
$(pump_cell $sfx)
vsense vctrl$sfx hold 0
xhold_c hold 0 sky130_fd_pr__cap_mim_m3_1 w=158 l=158 $ 50 pF
xhold_r hold vset 0 sky130_fd_pr__res_high_po_1p41 l=1 $ about 0.5 kohm
vset vset 0 0.9
EOF
}

# STATIC CURRENTS
# vctrl is held through a small kit resistor. Each copy is read at its own pin voltage,
# because the resistor drop has opposite signs for up and dn.
cat > pump_dc.sp <<EOF
pump static currents
.include cells_and_corner.spice
.include $LIB
$(supplies)
$(pump_cell _u)
$(static_drive _u hi lo)
$(pump_cell _d)
$(static_drive _d lo hi)
xhold_u vctrl_u hold_u 0 sky130_fd_pr__res_high_po_1p41 l=1 $ about 0.5 kohm
xhold_d vctrl_d hold_d 0 sky130_fd_pr__res_high_po_1p41 l=1
vmeas_u vset hold_u 0
vmeas_d vset hold_d 0
vset vset 0 0.9
.control
dc vset 0.25 1.55 0.025
set wr_singlescale
set wr_vecnames
wrdata pump_dc.txt v(vctrl_u) i(vmeas_u) v(vctrl_d) i(vmeas_d) v(ib_u)
.endc
.end
EOF
run_spice pump_dc.sp

# interpolate both copies onto vctrl 0.40..1.40 V
awk '
  NR == 1 { next }
  NF < 6 { bad = 1; next }
  { n++; vu[n] = $2; iu[n] = $3; vd[n] = $4; id[n] = $5; ib[n] = $6 }
  function at(v, x, y,   k) {
    for (k = 1; k < n; k++)
      if ((x[k] - v) * (x[k + 1] - v) <= 0 && x[k] != x[k + 1])
        return y[k] + (y[k + 1] - y[k]) * (v - x[k]) / (x[k + 1] - x[k])
    return "nan"
  }
  END {
    if (bad || n < 40) { print "short or garbled pump_dc.txt" > "/dev/stderr"; exit 1 }
    worst = 0
    for (step = 0; step <= 20; step++) {
      v = 0.4 + 0.05 * step
      up = at(v, vu, iu); dn = at(v, vd, id)
      if (up == "nan" || dn == "nan") { print "no point at " v " V" > "/dev/stderr"; exit 1 }
      up = -up; dn = dn
      mm = 200 * (up - dn) / (up + dn); if (mm < 0) mm = -mm
      if (mm > worst) worst = mm
      if (step == 10) { up09 = up; dn09 = dn }
    }
    if (up09 <= 0 || dn09 <= 0) { print "pump current has the wrong sign" > "/dev/stderr"; exit 1 }
    printf "%.6g %.6g %.6g\n", up09 * 1e6, dn09 * 1e6, worst
  }' pump_dc.txt > pump_dc.fig
read icp_up icp_dn mismatch < pump_dc.fig
figure icp_up_ua "$icp_up"
figure icp_dn_ua "$icp_dn"
figure mismatch_max_pct "$mismatch"

# PHASE TRANSFER
# One run steps the feedback clock through every phase error. Each error holds for three
# reference cycles and only the last is read, so the dummy node, sp and sn have settled
# at that error. Reference and feedback come from pulses with 40 ps edges through 50 ohm
# into kit inverters. The pump works into a 50 pF MIM plate that a kit resistor ties to
# 0.9 V, so vctrl stays within a few tens of mV of its lock value, and a zero-volt source
# at the pin gives the charge. A positive error is feedback later than reference.
ERRORS_NS="-4 -2 -1 -0.3 -0.1 -0.005 0 0.005 0.1 0.3 1 2 4"
[ "$SAMPLE" = 0 ] || ERRORS_NS="-0.3 -0.005 0 0.005 0.3"
SETTLE_CYCLES=2
awk -v errors="$ERRORS_NS" -v settle=$SETTLE_CYCLES 'BEGIN {
  n = split(errors, e, " "); cycle = 0
  printf "vfb fb_src 0 pwl(0 0"
  for (g = 1; g <= n; g++) {
    # the first error gets one more cycle to leave the operating point
    count = settle + 1 + (g == 1)
    for (c = 0; c < count; c++) {
      t = 6 + 8 * cycle + e[g]
      printf " %.4fn 0 %.4fn {vdd} %.4fn {vdd} %.4fn 0", t, t + 0.04, t + 4, t + 4.04
      if (c == count - 1) {
        # window placed on the idle part of the cycle, clear of both edges
        start = 8 * cycle + 6.3 + e[g] / 2
        meas[g] = sprintf(".meas tran q%d integ i(vsense) from=%.4fn to=%.4fn", g, start, start + 8)
        if (e[g] == 0) window = sprintf("%.4e %.4e", (8 * (cycle - settle) + 6) * 1e-9, (8 * cycle + 14) * 1e-9)
      }
      cycle++
    }
  }
  printf ")\n"
  for (g = 1; g <= n; g++) print meas[g]
  # one more period so that the last window closes inside the run
  printf ".tran 1p %.4fn 0 20p\n", 8 * cycle + 14
  print window > "pump_transfer.window"
}' > pump_transfer.inc
read zero_from zero_to < pump_transfer.window

cat > pump_transfer.sp <<EOF
pump phase transfer
.include cells_and_corner.spice
.include $LIB
$(supplies)
$(phase_drive _p)
$(cat pump_transfer.inc)
.control
run
set wr_singlescale
set wr_vecnames
wrdata pump_transfer.txt v(ref) v(fb) v(up_p) v(dn_p) v(vctrl_p)
.endc
.end
EOF
run_spice pump_transfer.sp

# charge per cycle against Icp times the error, the up current for positive errors
awk -v errors="$ERRORS_NS" -v up="$icp_up" -v dn="$icp_dn" '
  BEGIN { n = split(errors, e, " ") }
  $1 ~ /^q[0-9]+$/ && $2 == "=" { q[substr($1, 2) + 0] = $3 }
  END {
    print "# made by benches/pump.sh from pump_transfer.sp, charge per reference cycle" > "pump_transfer.table"
    print "# error_ns charge_fC ratio" > "pump_transfer.table"
    worst = 0; monotonic = 1
    for (g = 1; g <= n; g++) {
      if (!(g in q)) { print "no charge for " e[g] " ns" > "/dev/stderr"; exit 1 }
      icp = (e[g] > 0 ? up : dn) * 1e-6
      ratio = (e[g] != 0) ? q[g] / (icp * e[g] * 1e-9) : 0
      printf "%g %.2f %.3f\n", e[g], q[g] * 1e15, ratio > "pump_transfer.table"
      if (e[g] >= 0.1 || e[g] <= -0.1) {
        d = 100 * (ratio - 1); if (d < 0) d = -d
        if (d > worst) worst = d
      }
      if (g > 1 && q[g] <= q[g - 1]) monotonic = 0
      if (e[g] == 0) qz = q[g]
      if (e[g] == 0.005) qp = q[g]
      if (e[g] == -0.005) qm = q[g]
      if (e[g] == 0.3) qp3 = q[g]
      if (e[g] == -0.3) qm3 = q[g]
    }
    if (!monotonic) print "charge is not monotonic in the phase error" > "/dev/stderr"
    printf "%.4g %.6g %.6g %.6g %.6g %.6g\n", worst, qz, qp, qm, qp3, qm3
  }' pump_transfer.log > pump_transfer.fig
cat pump_transfer.table >&2
read gain_err q_zero q_p5 q_m5 q_p300 q_m300 < pump_transfer.fig
figure pfd_gain_err_pct "$gain_err"
figure q_zero_fc "$(awk -v q="$q_zero" 'BEGIN { printf "%.4g", q * 1e15 }')"

# gain over +-5 ps against the slope over +-300 ps
dz=$(awk -v a="$q_p5" -v b="$q_m5" -v c="$q_p300" -v d="$q_m300" 'BEGIN {
  slope = (c - d) / 600; if (slope == 0) exit 1
  printf "%.4g\n", ((a - b) / 10) / slope }')
figure dz_gain_ratio "$dz"

# reset width and skew over the equal-phase cycles
vhalf=$(awk -v v="$SIGNOFF_VDD" 'BEGIN { printf "%.4f", v / 2 }')
span="--from $zero_from --to $zero_to"
"$MEAS" edges pump_transfer.txt --signal 'v(up_p)' --level "$vhalf" $span > meas_up.txt
"$MEAS" delay pump_transfer.txt --from-signal 'v(ref)' --to-signal 'v(up_p)' --level "$vhalf" $span > meas_ref_up.txt
"$MEAS" delay pump_transfer.txt --from-signal 'v(ref)' --to-signal 'v(dn_p)' --level "$vhalf" $span > meas_ref_dn.txt
pick() { awk -v k="$2" '$1 == k { print $3 }' "$1"; }
duty=$(pick meas_up.txt duty)
period=$(pick meas_up.txt period_s)
delay_up=$(pick meas_ref_up.txt delay_s)
delay_dn=$(pick meas_ref_dn.txt delay_s)
for v in "$duty" "$period" "$delay_up" "$delay_dn"; do
  [ -n "$v" ] || { echo "aboc_meas gave no value" >&2; exit 1; }
done
figure pfd_reset_ps "$(awk -v d="$duty" -v p="$period" 'BEGIN { printf "%.4g", d * p * 1e12 }')"
figure pfd_skew_ps "$(awk -v a="$delay_up" -v b="$delay_dn" 'BEGIN { printf "%.4g", (a - b) * 1e12 }')"

if [ "$SAMPLE" = 0 ]; then
# LATE FLAG
# Same drive and pump load as the transfer run. Each error of LATE_ERRORS_NS holds for
# three cycles, and late is read 5.5 ns after the last ref edge of it, when both samples of
# that cycle are in and the next edge is still 1 ns or more away. The pulse width at which
# late changes is measured by the model bench (late_s in its table), so no ramp runs here.
LATE_ERRORS_NS="1.5 0.5 -1.5 -0.5"
awk -v errors="$LATE_ERRORS_NS" -v settle=$SETTLE_CYCLES 'BEGIN {
  n = split(errors, e, " "); steps = 0
  for (g = 1; g <= n; g++) {
    # the first error gets one more cycle to leave the operating point
    count = settle + 1 + (g == 1)
    for (c = 0; c < count; c++) {
      steps++; err[steps] = e[g]; read[steps] = (c == count - 1) ? "late" g : ""
    }
  }
  printf "vfb fb_src 0 pwl(0 0"
  for (c = 1; c <= steps; c++) {
    t = 6 + 8 * (c - 1) + err[c]
    printf " %.4fn 0 %.4fn {vdd} %.4fn {vdd} %.4fn 0", t, t + 0.04, t + 4, t + 4.04
  }
  printf ")\n"
  for (c = 1; c <= steps; c++)
    if (read[c] != "")
      printf ".meas tran %s find v(late_s) at=%.4fn\n", read[c], 10 + 8 * (c - 1) + 5.5
  printf ".tran 1p %.4fn 0 20p\n", 8 * steps + 10
}' > pump_late.inc

cat > pump_late.sp <<EOF
pump late flag
.include cells_and_corner.spice
.include $LIB
$(supplies)
$(phase_drive _s)
$(cat pump_late.inc)
.end
EOF
run_spice pump_late.sp

# A reading between 20% and 80% of VDD stops the bench, because late would then be caught
# mid-edge and its comparison with VDD/2 would mean nothing
awk -v errors="$LATE_ERRORS_NS" -v vdd="$SIGNOFF_VDD" '
  function stop(message) { print message > "/dev/stderr"; exit 1 }
  function level(name,   v) {
    if (!(name in value)) stop("no " name " in pump_late.log")
    if (value[name] !~ /^-?[0-9.]+([eE][-+]?[0-9]+)?$/) stop(name " reads " value[name])
    v = value[name] + 0
    if (v > 0.2 * vdd && v < 0.8 * vdd) stop(name " reads " v " V, neither low nor high")
    return v > vdd / 2 ? 1 : 0
  }
  $2 == "=" { value[$1] = $3 }
  END {
    n = split(errors, e, " ")
    long = 1; short = 0; found = 0
    for (g = 1; g <= n; g++) {
      flag = level("late" g)
      printf "late after %s ns: %d\n", e[g], flag > "/dev/stderr"
      if (e[g] == 1.5 || e[g] == -1.5) { if (flag < long) long = flag; found++ }
      if (e[g] == 0.5 || e[g] == -0.5) { if (flag > short) short = flag; found++ }
    }
    if (found != 4) stop("LATE_ERRORS_NS must hold +-1.5 and +-0.5 ns")
    printf "%d %d\n", long, short
  }' pump_late.log > pump_late.fig
read late_long late_short < pump_late.fig
figure late_long "$late_long"
figure late_short "$late_short"
fi

# SMALL-SIGNAL LOADS
# C1 comes from the real part of the filter's input current and R from the zero node,
# because the series resistor is not visible at DC. C_vctrl is read at 10 MHz.
vco_load=""
if [ "$HAVE_VCO" = 1 ]; then
  vco_load=$(cat <<EOF
xtr4 lo 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_1
xtr3 hi 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_1
xtr2 lo 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_1
xtr1 lo 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_1
xtr0 lo 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_1
xon hi 0 0 vdd vdd on sky130_fd_sc_hd__buf_1
xonb lo 0 0 vdd vdd onb sky130_fd_sc_hd__buf_1
xshort lo 0 0 vdd vdd short_b sky130_fd_sc_hd__buf_1
xcore_a vdd 0 pa na vctrl_c ibv_c trim4 trim3 trim2 trim1 trim0 en_c vco_core
xcore_b vdd 0 pb nb vctrl_c ibc_c trim4 trim3 trim2 trim1 trim0 en_c vco_core
xcoil pa na pb nb 0 coil
xmode pa na pb nb on onb short_b vdd 0 mode_sw
.nodeset v(pa)=0.6 v(na)=0.6 v(pb)=0.6 v(nb)=0.6
EOF
)
  # the cores take ib_vco and ib_c2c, so their diode loads go
  core_bias_fix='/^xld_v_c \|^xld_c_c /d'
else
  core_bias_fix=''
fi
{
  cat <<EOF
pump small-signal loads
.include cells_and_corner.spice
.include $LIB
$(supplies)
$(pump_cell _c)
$(static_drive _c lo lo)
vac_c vctrl_c 0 dc 0.9 ac 1
$(pump_cell _o)
$(static_drive _o lo lo)
vac_o vctrl_o 0 dc 0.9 ac 1
$vco_load
xfilter vctrl_f 0 lpf
vac_f vctrl_f 0 dc 0.9 ac 1
.control
ac lin 1 10e6 10e6
let cv_all = imag(-i(vac_c)) / (2*pi*10e6)
let cv_pump = imag(-i(vac_o)) / (2*pi*10e6)
print cv_all cv_pump
ac lin 1 340e3 340e3
let w = 2*pi*340e3
let h = v(xfilter.zero)
let iin = -i(vac_f)
let c1 = real(iin) / (-w * imag(h))
let x = imag(1 / h)
let rzero = x / (w * c1)
print c1 rzero
.endc
.end
EOF
} | sed "$core_bias_fix" > pump_ac.sp
run_spice pump_ac.sp
val() { awk -v k="$1" '$1 == k && $2 == "=" { print $3 }' pump_ac.log | tail -1; }
cv_all=$(val cv_all); cv_pump=$(val cv_pump); c1=$(val c1); rzero=$(val rzero)
for v in "$cv_all" "$cv_pump" "$c1" "$rzero"; do
  [ -n "$v" ] || { echo "no small-signal result in pump_ac.log" >&2; exit 1; }
done
if [ "$HAVE_VCO" = 1 ]; then
  figure cvctrl_pf "$(awk -v c="$cv_all" 'BEGIN { printf "%.4g", c * 1e12 }')"
fi
figure cvctrl_pump_pf "$(awk -v c="$cv_pump" 'BEGIN { printf "%.4g", c * 1e12 }')"
echo "filter at this corner: R $rzero ohm, C1 $c1 F" >&2
figure icp_r_v "$(awk -v u="$icp_up" -v d="$icp_dn" -v r="$rzero" 'BEGIN { printf "%.4g", (u + d) / 2 * 1e-6 * r }')"

# side of the MIM plate that stands in for the cores' vctrl load in the start and spur runs
cv_side=$(awk -v c="$cv_all" 'BEGIN { printf "%.3f", sqrt(c / 2e-15) }')

if [ "$SAMPLE" = 0 ]; then
# START
# Both decks run the pump with its bias into the real filter and the plate above, from the
# state the logic leaves it in. pump_start.sp holds up and dn on and steps en, park and isel,
# and each switch current is read against its own final value after each event that turns the
# pump on or changes its current. pump_first.sp drives two copies from the PFD with fb LAG
# late and early from the acquire step on, and each reference cycle's charge is the mean net
# current over the cycle around its edge.
START_EVENTS_NS="100 400 600 800 1100"   # acquire, leaves park, isel 10 to 11, 11 to 01, en alone
START_WINDOW_NS=200
LAG=0.5n
FIRST_EDGE_NS=42                         # first PFD edge after the acquire step at 38 ns

for deck in pump_start.sp pump_first.sp; do
  sed "s#@STDCELLS@#$LIB#g" "$ROOT/benches/$deck" > "$deck"
  if grep -q '@[A-Z_]*@' "$deck"; then
    echo "unfilled field in $deck: $(grep -o '@[A-Z_]*@' "$deck" | head -1)" >&2
    exit 1
  fi
done
printf '.param cv_side=%s\n' "$cv_side" > pump_start.param
printf '.param cv_side=%s\n.param lag=%s\n' "$cv_side" "$LAG" > pump_first.param
run_spice pump_start.sp
run_spice pump_first.sp
for record in pump_start.txt pump_first.txt; do
  [ -s "$record" ] || { echo "ngspice wrote no $record" >&2; exit 1; }
done

# settling after each event, both switches
ns() { awk -v t="$1" 'BEGIN { printf "%.6e", t * 1e-9 }'; }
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

# charge per reference cycle, up from copy p and dn from copy n
last_time=$(awk 'END { print $1 }' pump_first.txt)
edges=$(awk -v first="$FIRST_EDGE_NS" -v last="$last_time" 'BEGIN {
  for (e = first; (e + 5) * 1e-9 <= last + 1e-15; e += 8) printf "%d ", e }')
: > pump_first.charge
for edge in $edges; do
  "$MEAS" mean pump_first.txt --signals "i_p i_n" --from "$(ns $((edge - 3)))" --to "$(ns $((edge + 5)))" \
    | awk -v e="$edge" '$1 == "i_p" { p = $3 } $1 == "i_n" { n = $3 }
                        END { if (p == "" || n == "") exit 1; printf "%d %.6g %.6g\n", e, p * 8e-9, n * 8e-9 }' \
    >> pump_first.charge || { echo "no mean current for the cycle at $edge ns" >&2; exit 1; }
done
awk '{ printf "first: cycle at %d ns, up %.2f fC, dn %.2f fC\n", $1, $2 * 1e15, $3 * 1e15 }' pump_first.charge >&2
awk '
  function stop(message) { print message > "/dev/stderr"; exit 1 }
  function off(a, b,   d) { d = (a - b) / b; return d < 0 ? -d : d }
  { n++; up[n] = $2; dn[n] = $3 }
  END {
    if (n < 3) stop("pump_first.txt holds fewer than three cycles")
    if (off(up[n - 1], up[n]) > 0.01 || off(dn[n - 1], dn[n]) > 0.01)
      stop("per-cycle charge still moving over the last two cycles, run pump_first.sp longer")
    if (up[1] <= 0 || dn[1] >= 0) stop("first-cycle charge has the wrong sign")
    worst = 100 * (off(up[1], up[n]) > off(dn[1], dn[n]) ? off(up[1], up[n]) : off(dn[1], dn[n]))
    printf "%.4g %.4g %.4g %.4g %.4g\n", worst, up[1] * 1e15, dn[1] * 1e15, up[n] * 1e15, dn[n] * 1e15
  }' pump_first.charge > pump_first.fig
read first_err first_up first_dn settled_up settled_dn < pump_first.fig
figure first_charge_err_pct "$first_err"
figure first_charge_up_fc "$first_up"
figure first_charge_dn_fc "$first_dn"
figure settled_charge_up_fc "$settled_up"
figure settled_charge_dn_fc "$settled_dn"
fi


# REFERENCE SPUR
# Kvco is read from the oscillator at the code nearest 4.0 GHz at park, between vctrl
# 0.8 and 1.0 V. Each mode then gets the isel whose Icp*Kvco is nearest 200 uA times
# 100 MHz/V, the product the filter was sized for.
if [ "$HAVE_VCO" != 1 ]; then
  echo "no oscillator cells, so no spur" >&2
  exit 1
fi
. "$ROOT/benches/osc_lib.sh"
park=$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print v / 2 }')
trim=20

# The fed-back clock is delayed by the offset that nulls the charge at equal phase,
# which is where the loop settles
offset_ps=$(awk -v z="$q_zero" -v a="$q_p5" -v b="$q_m5" 'BEGIN {
  slope = (a - b) / 10; if (slope <= 0) exit 1
  printf "%.2f\n", -z / slope }')
echo "static phase offset in lock: $offset_ps ps" >&2

# The vctrl load of both cores stands in as the MIM plate of side cv_side. The
# ripple is read across the filter resistor, because vctrl itself still drifts by a few
# mV per cycle from the residual charge and that ramp would leak into the 125 MHz term.
# C1 is 46 ohm at 125 MHz against 17 kohm, so almost none of the ripple reaches it.

modes="dual single"
[ "$SAMPLE" = 0 ] || modes=dual
for mode in $modes; do
  dual=$([ "$mode" = dual ] && echo 1 || echo 0)
  code=$(osc_find_code "$dual" 4.0e9 "$park" "$trim")
  f_low=$(osc_freq "kvco_${mode}_low" "$code" "$dual" 0.8 "$trim" 50)
  f_high=$(osc_freq "kvco_${mode}_high" "$code" "$dual" 1.0 "$trim" 50)
  kvco=$(awk -v a="$f_low" -v b="$f_high" 'BEGIN { k = (b - a) / 0.2; printf "%.5g", k < 0 ? -k : k }')
  isel=$(awk -v k="$kvco" 'BEGIN {
    best = 0; err = 1e30
    for (c = 0; c < 4; c++) {
      e = (2 + c) * 50e-6 * k - 200e-6 * 100e6; if (e < 0) e = -e
      if (e < err) { err = e; best = c }
    }
    print best }')
  echo "$mode: code $code, Kvco $kvco Hz/V, isel $isel" >&2

  cat > pump_lock_$mode.sp <<EOF
pump in lock, $mode
.include cells_and_corner.spice
.include $LIB
vdd vdd 0 {vdd}
vbit_en bit_en 0 {vdd}
vbit_park bit_park 0 0
vbit_s1 bit_s1 0 {$((isel >> 1))*vdd}
vbit_s0 bit_s0 0 {$((isel & 1))*vdd}
vref ref_src 0 pulse(0 {vdd} 2n 40p 40p 3.96n $PERIOD)
vfb fb_src 0 pulse(0 {vdd} {2n+${offset_ps}p} 40p 40p 3.96n $PERIOD)
rref ref_src ref_in 50
rfb fb_src fb_in 50
xref_drv ref_in 0 0 vdd vdd ref sky130_fd_sc_hd__inv_1
xfb_drv fb_in 0 0 vdd vdd fb sky130_fd_sc_hd__inv_1
xpfd vdd 0 ref fb up_l upb_l dn_l dnb_l late_l pfd
xlate_load_l 0 late_l vdd 0 0 vdd vdd late_q_l sky130_fd_sc_hd__dfrtp_1
$(pump_cell _l)
xfilter vctrl_l 0 lpf
xcores vctrl_l 0 sky130_fd_pr__cap_mim_m3_1 w=$cv_side l=$cv_side
.ic v(vctrl_l)=0.9 v(xfilter.zero)=0.9
.tran 1p 42n 0 20p
.control
run
set wr_singlescale
set wr_vecnames
wrdata pump_lock_$mode.txt v(vctrl_l) v(xfilter.zero)
.endc
.end
EOF
  run_spice pump_lock_$mode.sp
  # the window opens 0.1 ns early, because exactly 8 ns reads as just under one period
  "$MEAS" tone pump_lock_$mode.txt --signal 'v(vctrl_l)' --minus 'v(xfilter.zero)' --freq 125meg --from 33.9e-9 > meas_tone_$mode.txt
  ripple=$(pick meas_tone_$mode.txt tone_amp)
  [ -n "$ripple" ] || { echo "no 125 MHz tone in meas_tone_$mode.txt" >&2; exit 1; }
  echo "$mode: 125 MHz ripple on vctrl $ripple V" >&2
  figure ${mode}_spur_dbc "$(awk -v k="$kvco" -v a="$ripple" 'BEGIN { printf "%.4g", 20 * log(k * a / (2 * 125e6)) / log(10) }')"
done

echo "pump bench wall time $(( $(date +%s) - started )) s" >&2
