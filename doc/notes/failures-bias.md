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

## Bench CPU by stage
The rail, peak and bias benches print their CPU by stage. The machine was shared, so each change
was checked by its timepoints and by runs of the old and the new bench started in the same
minute (`signoff sim signoff/aboc.toml BENCH`, schematic).

Rail bench, kept: KLU in `rail_steady.sp` and `rail_ac.sp`. The heavy load read 1.8250 instead
of 1.8252 mA at ss_hot, which moved `settle_heavy_us` from 1.7809 to 1.7791 us and
`psrr_heavy_db` from 22.051 to 22.052 dB. Every other figure is unchanged at tt, ss_hot and
ff_cold.

Rail bench, tried and not kept:

- KLU in `rail_idle.sp`: at tt nothing moved, but at ss_hot the idle current read 0.173 instead
  of 0.146 mA. The operating point is a 1 us pseudo-transient after which the idle TSPC stages'
  dynamic nodes are still leaking (Rail operating point with the idle clock path), and another
  solver leaves them elsewhere.
- KLU in `rail_run.sp`: the power-up run at tt agreed within 2 nV in 5.3 against 7.1 s side by
  side, but at ss_hot the light load's settling read 1.929 instead of 1.965 us, for the same
  reason in the idle chain's power-up.

CPU by stage of the rail bench in the same-minute runs (s, before / after):

| stage | tt | ss_hot | ff_cold |
|---|---|---|---|
| heavy | 17.1 / 15.6 | 26.3 / 22.2 | 19.1 / 17.8 |
| idle | 0.8 / 0.9 | 3.2 / 2.4 | 1.2 / 1.2 |
| power-up | 8.2 / 8.5 | 28.1 / 27.2 | 8.8 / 8.9 |
| rejection | 0.9 / 0.9 | 1.1 / 1.3 | 0.8 / 0.8 |
| whole bench | 27.0 / 25.9 | 58.7 / 53.1 | 29.9 / 28.7 |

The ss_hot pair ran a few minutes apart rather than side by side.

Peak bench, kept:

- KLU in both decks. The ramp run gave the same crossings to every printed digit (164014
  timepoints either way), in 117 against 126 s side by side.
- The ramp run ends when the falling ramp reaches 0.66*VDD, 740 ns instead of 820 ns. The
  falling crossing lies at 0.72 to 0.74*VDD over the corners, and at about 0.68*VDD for the
  lowest trip the row allows. The figures are those of the longer run, because nothing before
  the stop changes.

Peak bench, tried and not kept (tt, scratch copies of the ramp deck with KLU):

| ramp | rise / fall crossing (V) | trip_vpk (V) | hysteresis (mV) | timepoints |
|---|---|---|---|---|
| 0.6 to 0.9 to 0.6*VDD at 1.35 mV/ns (the bench) | 1.37095 / 1.31256 | 1.34176 | 58.39 | 164014 |
| 0.66 to 0.82 to 0.66*VDD at the same rate | 1.37079 / 1.31164 | 1.34121 | 59.15 | 89348 |
| 0.6 to 0.69*VDD in 12 ns, 0.69 to 0.8*VDD at the same rate, 0.8 to 0.9 to 0.8*VDD in 27 ns, 0.8 to 0.69*VDD at the same rate | 1.37062 / 1.31125 | 1.34093 | 59.37 | 70423 |

The detector remembers the ramp for about 100 ns (the falling crossing moved by 0.9 and 1.3 mV
with 110 and 84 ns of ramp before it), so a shorter ramp moves the trip even at the same rate.
The 0.66 to 0.82*VDD ramp also started higher, which moved the power read before the ramp from
0.0668 to 0.0657 mW.

CPU by stage of the peak bench in the same-minute runs (s, before / after):

| stage | tt | ff_cold |
|---|---|---|
| cin | 0.4 / 0.3 | 0.4 / 0.4 |
| ramp | 82.8 / 77.0 | 81.0 / 75.3 |
| readings | 0.8 / 0.8 | 0.8 / 0.8 |
| whole bench | 84.0 / 78.1 | 82.2 / 76.5 |

At ss_hot the bench read 99.2 s alone, with the same figures as the CI run. The ramp run is
148014 timepoints (164014 before) at the 50 steps a 4 GHz cycle the row needs, which keeps the
bench near 75 s, above the 45 s aimed at.
