#!/bin/bash
# Known answers for the oscillator bench's device list and device-voltage reading
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
cases=$root/tests/cases/meas
work=$(mktemp -d /tmp/aboc_vdev.XXXXXX)
trap 'rm -rf "$work"' EXIT
KIT_CELLS=/dev/null
. "$root/benches/osc_lib.sh"
set +e
passed=0
failed=0
check() {
  if [ "$2" = "$3" ]; then passed=$((passed + 1)); else echo "FAIL $1: got '$2', want '$3'"; failed=$((failed + 1)); fi
}
must_fail() {
  if "${@:2}" > /dev/null 2>&1; then echo "FAIL $1: accepted"; failed=$((failed + 1)); else passed=$((passed + 1)); fi
}

# DEVICE LIST
# Ports map to the nets of the instance, inner nodes take the instance path, the continued
# varactor line is joined, and the MIM and the kit resistor are left out
list=$(osc_device_list "$cases/vdev_cells.spice" "$cases/vdev_deck.sp")
check "device list" "$list" "xvco.xa.xm1 v(ap) v(an) 0 0
xvco.xa.xv1 v(an) v(ap) 0
xvco.xb.xm1 v(an) v(vdd) v(xvco.mid) v(vdd)
xvco.xb.xv1 v(vdd) v(an) v(vdd)
xvco.xp v(ap) v(an) 0 v(vdd)
xvco.xv2 v(xvco.mid) v(ap) 0"

sed 's/^xb n vdd mid vdd inner/xb n vdd mid vdd missing_cell/' "$cases/vdev_cells.spice" > "$work/unknown.spice"
must_fail "unknown cell" osc_device_list "$work/unknown.spice" "$cases/vdev_deck.sp"
sed 's/^XP p N vss vdd/XP p N vss/' "$cases/vdev_cells.spice" > "$work/three.spice"
must_fail "MOSFET with three terminals" osc_device_list "$work/three.spice" "$cases/vdev_deck.sp"
sed 's/^xvco /xosc /' "$cases/vdev_deck.sp" > "$work/noxvco.sp"
must_fail "deck without xvco" osc_device_list "$cases/vdev_cells.spice" "$work/noxvco.sp"

# RECORDS
# record FILE AP AN VDD MID: twenty rows 1 ps apart, the third holding the values given and
# every other row ap = an = mid = 0.9 V, vdd as given; a 3 V spike on ap at 0 s lies before
# the settled window
record() {
  awk -v ap="$2" -v an="$3" -v vdd="$4" -v mid="$5" 'BEGIN {
    print "time v(ap) v(an) v(vdd) v(xvco.mid)"
    for (k = 0; k < 20; k++) {
      t = k * 1e-12
      if (k == 0) printf "%g 3.0 0.9 %s 0.9\n", t, vdd
      else if (k == 3) printf "%g %s %s %s %s\n", t, ap, an, vdd, mid
      else printf "%g 0.9 0.9 %s 0.9\n", t, vdd
    } }' > "$1"
}
# PAIRS
# Six a MOSFET, two a varactor (gate-well and well-substrate), none where both ends are one net
pairs=$(echo "$list" | osc_device_pairs)
check "pairs of a MOSFET" "$(echo "$pairs" | grep -c ' xvco.xa.xm1$')" 5
check "pairs of a varactor" "$(echo "$pairs" | grep ' xvco.xv2$')" "v(xvco.mid) v(ap) xvco.xv2
v(ap) 0 xvco.xv2"
must_fail "garbled device line" osc_device_pairs <<< "xvco.xa.xm1 v(ap) v(an)
xvco.xq v(ap)"

# The drain-source pair of xb.xm1 (an against mid) is the largest, and its sign is negative
record "$work/a.dat" 1.2 0.1 1.8 1.95
check "largest pair" "$(echo "$pairs" | osc_vdev "$work/a.dat" 0.5e-12)" "1.8500 xvco.xb.xm1 v(an)-v(xvco.mid)"
# The same largest pair with the list reversed
check "largest pair, list reversed" "$(echo "$pairs" | tac | osc_vdev "$work/a.dat" 0.5e-12)" \
  "1.8500 xvco.xb.xm1 v(an)-v(xvco.mid)"
# Now an against vdd is the largest, a pair of xb.xm1 (drain-gate) and of xp (gate-bulk), which
# counts once under the device listed first
record "$work/b.dat" 1.2 -0.3 1.8 1.0
check "other pair" "$(echo "$pairs" | osc_vdev "$work/b.dat" 0.5e-12)" "2.1000 xvco.xb.xm1 v(an)-v(vdd)"
check "other pair, list reversed" "$(echo "$pairs" | tac | osc_vdev "$work/b.dat" 0.5e-12)" \
  "2.1000 xvco.xp v(an)-v(vdd)"
# The spike at 0 s counts once the window takes it in
check "window from 0" "$(echo "$pairs" | osc_vdev "$work/b.dat" 0 | cut -d' ' -f1)" "3.0000"
# mid at 2.6 V: the varactor's gate against substrate does not count, its gate against well does
record "$work/c.dat" 0.9 0.9 1.0 2.6
check "varactor gate to substrate" "$(echo "$pairs" | osc_vdev "$work/c.dat" 0.5e-12)" \
  "1.7000 xvco.xb.xm1 v(an)-v(xvco.mid)"
check "varactor gate to well" "$(echo "$pairs" | grep -v 'xb.xm1$' | osc_vdev "$work/c.dat" 0.5e-12)" \
  "1.7000 xvco.xv2 v(xvco.mid)-v(ap)"
# A listed pair counts as any device pair
check "listed pair" "$( (echo "$pairs"; echo "v(ap) 0 listed") | osc_vdev "$work/a.dat" 0.5e-12)" \
  "1.8500 xvco.xb.xm1 v(an)-v(xvco.mid)"

# MISSING AND GARBLED INPUT
must_fail "no pairs" osc_vdev "$work/a.dat" 0.5e-12 < /dev/null
must_fail "no record" osc_vdev "$work/none.dat" 0.5e-12 <<< "$pairs"
cut -d' ' -f1-4 "$work/a.dat" > "$work/short.dat"
must_fail "vector missing from the record" osc_vdev "$work/short.dat" 0.5e-12 <<< "$pairs"
sed '8s/ [^ ]*$//' "$work/a.dat" > "$work/cut.dat"
must_fail "row cut short" osc_vdev "$work/cut.dat" 0.5e-12 <<< "$pairs"
sed '8s/0\.9 /nan /' "$work/a.dat" > "$work/nan.dat"
must_fail "value not a number" osc_vdev "$work/nan.dat" 0.5e-12 <<< "$pairs"
must_fail "fewer than ten rows" osc_vdev "$work/a.dat" 12e-12 <<< "$pairs"
must_fail "garbled pair" osc_vdev "$work/a.dat" 0.5e-12 <<< "v(ap)"

echo "$passed passed, $failed failed"
[ "$failed" = 0 ]
