# Pump and PFD failures

## PFD rings while the clock is high

With reset_b taken straight from a nand2 of the two Q outputs, the up and dn outputs
toggled at about 750 ps for the whole high half of the clock at tt. The nand releases
the reset as soon as the first Q falls, and by then the master latch of the
sky130_fd_sc_hd__dfrtp_1 has not cleared, so the transparent slave sets Q again.
Fix: two NMOS keepers on reset_b, driven by an and2 of the Q outputs and a buffer
after it, hold the reset one and two gate delays longer. The falling edge of reset_b
is untouched, so the up/dn overlap does not grow.

## Reset pulse cannot fit 150 to 250 ps at every corner

The shortest loop of the kit flip-flop (nand fall plus reset-to-Q) measured 148 ps at
ff_cold, 203 ps at tt and 289 ps at ss_hot with light loads. The spread of kit logic
between ff_cold and ss_hot is near 1.9, wider than the 1.67 of the window, so no choice
of delay cells meets both ends. We kept the loop at its minimum and report the
ss_hot overlap as over budget.

## Up and dn edges skewed by the pump's gate loads

The up net drives a 20 um PMOS steering gate while dn drives a 6 um NMOS, which put
the dn edge 28 ps ahead at tt. A 14 um NMOS gate load on dn and dnb overshot to 51 ps
the other way. The load is now 7.5 um, interpolated between the two runs.

## Pump current fell at vctrl = 1.4 V

With the source PMOS at L = 1 um, the up current dropped 4.8% between vctrl 0.4 and
1.4 V at tt. Going to L = 2 um for the PMOS and L = 4 um for the NMOS, at the same
current density, brought the worst up/dn mismatch to under 2.4% at all three corners.
A 1% larger feed into the PMOS diode centres the error at vctrl = 0.9 V.

## Bench ran ten copies at tt

The pump rows include a ten-sample mismatch row at tt, so `signoff sim` without
`--samples 0` started ten transient runs at once. Design runs use `--samples 0`.

## Equal-phase charge offset

At equal phase the pump leaves about -18 fC per cycle at tt. Inside the overlap the
source current starts first and the sink current runs on after it. Both steering pairs
pass through a short interval with both switches off near the crossing of their gate
signals, because at mid-rail vctrl the NMOS needs its gate near 1.3 V and the PMOS near
0.35 V. We tried lvt steering switches, matched transmission gates in place of the
first output inverter, and a third inverter on dnb. The offset ranged from -18 to
+14 fC per cycle without a clean null, so the first cut keeps the plain inverters and
the loop absorbs the offset as a static phase error of about 80 to 100 ps.

## vctrl load above the planned 0.6 pF

The oscillator's vctrl pins read 0.64 pF at tt and 0.69 pF at ff_cold with the current
varactor, more than the 0.3 to 0.6 pF the filter was first sized for. With C2 = 0.7 pF
the ratio C1/(C2 + C_vctrl) fell to 18.6 at ff_cold. C2 is now 0.5 pF.
