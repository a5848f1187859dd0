# Bias, rail and peak detector failures

## Trapezoidal ringing after the enable edge
The bias start-up run showed `ib` alternating by up to 1% from one time step to the next after
`en` rose, and the alternation grew with time. The cause was a stiff node, first the 50 ohm
source into the `buf_2` input and then the buffer output itself, which the trapezoidal rule
leaves undamped. The benches now drive logic inputs straight from the source and set
`xmu=0.495`, which damps the ringing and keeps method=trap.

## Denormals in the waveform files
`aboc_meas` stopped on `3.39e-312` in the first row of a wrdata file at ss, 125 C, where a
current was still zero, because the reader took the range flag that `strtod` raises on a
subnormal number for an overflow. The reader now accepts subnormal values and refuses only an
overflow, with a test of both.

## Error amplifier without tail headroom
The first rail amplifier used a PMOS pair on a PMOS tail with the feedback at half of
`vddclk`. The pair needs about 1 V of source-gate voltage, so the tail was left with 10 to
25 mV and the amplifier had almost no gain at ff_cold. The amplifier now has an lvt NMOS pair
and a PMOS mirror load, which also ties the pass gate to vdd.

## xhigh_po divider at ff_cold
With `res_xhigh_po` in the feedback divider the ff_cold operating point came out with the
feedback node at -130 V. The xhigh model carries a voltage-dependent body resistance. The
dividers and filters now use `res_high_po` only.

## Rail rejection near the loop crossing
The pass device has 0.7 to 0.9 mS of output conductance at 0.26 V of drain-source voltage,
so the rail followed the supply at about -8 dB near 1 MHz whenever the loop gain had run out.
More amplifier current alone caused peaking. The fix was a damped decoupling section (900 pF
behind 63 ohm), 120 pF from the pass gate to vdd and a 1.25 pF lead capacitor across the upper
feedback resistor, which brought the worst case to -21.4 dB at ss_hot.

## Settle boost dipped the rail
Raising the tail current during `settle` made power-up fast enough, but removing the extra
current, even over 0.5 us, pulled `vddclk` 1.1 to 1.7% low for 0.2 us. In the boosted state
the tail and the mirror sat far from their normal operating point. The boost was replaced by
a preset that ties the pass gate to a scaled replica of the pass device until `vddclk` passes
about 1.2 V, and the tail went up to 200 uA.

## Starved comparator in the peak detector
The first comparator had an NMOS pair at the rectifier level of about 0.5 V, so its tail was
in triode and the pair ran on nanoamps. The output lagged the input by tens of nanoseconds
and looked like 200 mV of hysteresis on the amplitude ramp. The comparator now has a PMOS pair.

## Long rail bench
One transient with the 2 GHz load over 4 us took almost 8 minutes. The bench now splits into
a 60 ns steady run with the toggling cells, a power-up run at nanosecond steps where the cells
are replaced by their measured mean current, and an AC run.

## Regulator at the idle clock path's load
The rail benches loaded `vddclk` with about 5 mA of resistors, while the clock path draws 0.1 mA
idle and 1.8 to 2.4 mA at 4.6 GHz. At 0.1 mA the former regulator (14000/0.7 um pass device,
300 pF plus 900 pF behind 63 ohm) had 15 degrees of phase margin at 0.52 MHz, because the pass
device's gm falls with its current and both the gate and the rail poles then lie below the
crossing. From power-up it overshot to 1.74 V and had not settled after 4 us. The pass device
is now 5000/1 um with a 440 uA bleeder from the bias, and nine tenths of the decoupling (1.8 nF)
sits behind 150 ohm, which puts a zero near 0.6 MHz. Side runs of the loop gain give 62 to 73
degrees from 0.09 mA to 2.4 mA at every corner.

## Power-up overshoot behind the damping resistor
With the damped section at 1.2 nF behind 200 ohm and a 300 uA bleeder, the rail overshot by about 60 mV after the start-up kick and
came back within 1% only after 2.12 us at tt. The kick charged the small undamped
capacitor first, and the loop then held the rail above its target while the damped section
charged through its resistor. Recorded attempts at the idle load, tt unless stated:
- a 400 uA tail: 2.02 us;
- a 600 uA tail and a 600 uA bleeder: 1.91 us at tt, 2.05 us at ss_hot, for about 1.3 mW more;
- a switch across the damping resistor while the kick runs: 2.10 us, because the kick released
  before the damped section had charged.
The fix adds the switch and feeds the kick's preset from a kit resistor instead of the bias,
so the rail starts charging during the supply ramp: 1.78 us at tt and 1.95 us at ss_hot.

## Rail operating point with the idle clock path
With the idle clock path in the AC deck, gmin and source stepping fail and ngspice's 10 us
pseudo-transient ends long before the 40 us reference filter, so the operating point put the
reference at 0.52 V and the rail at 1.04 V. A 400 us pseudo-transient ran for over 15 minutes at
ss_hot. The AC deck now loads the rail with the current this bench measures on the idle clock
path, and the power-up runs carry the idle clock path itself.

## Rejection at the 4.6 GHz load
With 1.2 nF behind 200 ohm the rejection at ss_hot and 1.73 mA was 20.6 dB, because the rail
looks like the damping resistor near the crossing and the pass device's gds injects the supply
there. 1.8 nF behind 150 ohm gives 22.1 dB.
