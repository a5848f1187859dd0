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
