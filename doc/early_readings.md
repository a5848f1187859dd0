# Early readings on transistors

The plan carries the design review's fixes. The readings below decide whether those fixes hold on
the first-cut transistors. Every figure is from a schematic run of the bench named, through `signoff run` in CI or
`signoff sim signoff/aboc.toml BENCH --corner CORNER`, unless the note says otherwise. The block
notes in `doc/notes/` give the circuits and the full tables.

## Mode step with core B shorted (DR-1)

The `osc` bench runs the fallback at the dual-core code for 4.0 GHz, with core B's bank cleared
and its tank shorted.

| corner | tt | ss_hot | ff_cold |
|---|---|---|---|
| mode step (%) | 7.54 | 7.55 | 7.70 |
| fallback band (GHz) | 3.892 to 4.114 | 3.884 to 4.114 | 3.897 to 4.109 |

The step is under the 8% at which the fallback would need a fixed trim on core A, so none is
fitted. The codes that span 3.9 to 4.1 GHz fall in frequency code by code in both modes, with
adjacent codes overlapping, and the single-core range rows are met at every corner. The full
64-code sweep has not been run. The margin is small at ff_cold, where the fallback band starts
3 MHz below 3.9 GHz. The ss_hot run used the bench script with signoff's ss_hot header outside
signoff.

## Oscillator supply pushing (DR-4)

Pushing is the frequency change for VDD moved 50 mV either way at the 4.0 GHz code, with the
bias block on the same supply (`osc` bench).

| corner | tt | ss_hot | ff_cold | budget |
|---|---|---|---|---|
| dual-core (MHz/V) | -198.5 | -253.5 | -209.6 | 5 |
| fallback (MHz/V) | -201.7 | -257.7 | -187.1 | 5 |

This misses the budget by a factor of 40 to 50. The cores' current rises by about 5% per
100 mV of VDD, and the core turns amplitude into frequency at about -390 MHz per volt, which
accounts for three quarters of the reading. Neither the bias block nor the tail's output
resistance is the main path. The remedy (less amplitude-to-frequency conversion in the core,
or a regulated oscillator supply) is open, and the rows `osc_pushing_dual` and
`osc_pushing_single` stand in `signoff/pending`. With this pushing the supply-tone rows cannot
be met.

## Delay pushing and the clock rail (DR-3)

The `clkpath` bench moves `vddclk` and `vdd` apart and reads the delay from the tank to the
1.0 GHz pin. The `rail` bench gives the rail's worst rejection from 100 kHz to 50 MHz by .ac,
with the clock-path load.

| corner | tt | ss_hot | ff_cold |
|---|---|---|---|
| delay pushing of the `vddclk` stages (ps/V) | -532 | -857 | -418 |
| delay pushing of the `vdd` path, divider and final driver (ps/V) | -293 | -374 | -258 |
| of which the final `vdd` driver (ps/V) | -140 | -157 | -101 |
| rail rejection, worst over the band (dB) | 22.6 | 21.4 | 22.9 |

The rail meets its 20 dB at every corner, so a 10 mV tone leaves under 1 mV on `vddclk` and
under 1.5 ps peak-to-peak from the regulated stages. The CML divider and the final driver sit
on `vdd`, and they give 5.2 to 7.5 ps peak-to-peak for a 10 mV tone above the loop bandwidth.
The plan's tone budget counts only the regulated stages, so this term is missing from it.
Moving the buffer's taper ahead of its level shift, so that only the last stage stays on
`vdd`, is the first step to take.

## Load on vctrl (DR-6)

The `pump` bench reads the capacitance on vctrl of the pump output, the park switch and two
cores' varactors. The `loop` bench reads the oscillator's share again, as the charge that a
50 mV step draws from the running oscillator at the preset code.

| corner | tt | ss_hot | ff_cold |
|---|---|---|---|
| C_vctrl, pump bench (pF) | 0.722 | 0.638 | 0.810 |
| oscillator load, loop bench (pF) | 0.489 | 0.412 | 0.394 |
| C1/(C2 + C_vctrl), pump bench | 22.6 | 25.8 | 19.5 |

The load is above the 0.3 to 0.6 pF the plan allowed, so C2 was cut from 0.7 to 0.5 pF. The
pump's stronger buffer added about 40 fF, and C1/(C2 + C_vctrl) now falls to 19.5 at ff_cold,
under the plan's 20, which stands in `signoff/pending`. The two benches read the varactors
differently: the pump bench by a small-signal run at the operating point, the loop bench by a
50 mV step on the running oscillator.

## Icp·R at the three corners (DR-5)

| corner | tt | ss_hot | ff_cold |
|---|---|---|---|
| Icp·R, pump bench (V) | 3.415 | 4.464 | 2.759 |
| Kvco at park, dual-core, osc bench (MHz/V) | 100.2 | 86.4 | 115.9 |
| Icp·R·Kvco (V·MHz/V) | 342 | 386 | 320 |

Icp·R spreads 1.62x over the three corners, inside the 1.75x of the plan. The bias reference
alone (`ib_cp` times a filter-type resistor, `bias` bench) spreads 1.71x over 30 runs of five
process corners, three temperatures and two supplies, which leaves almost no room for pump
mirror errors. The loop gain spreads only 1.2x over the corners because Kvco falls where Icp·R
rises. Over the lock window Kvco itself spreads 1.57x at tt, just outside the 1.5x target.

## Amplitude detector trip (DR-7)

The `peak` bench ramps a 4 GHz differential sine at 0.75 V common mode up and down and reads
the peak at which `amp_hi` switches, as the mean of the two trips.

| corner | tt | ss_hot | ff_cold |
|---|---|---|---|
| trip, differential peak (V) | 1.342 | 1.264 | 1.417 |
| trip over VDD | 0.745 | 0.739 | 0.750 |

The trip follows VDD as planned. At ss_hot it lies below the 1.5 V a core can swing at 1.71 V,
and the trimmed amplitude there (1.247 V dual-core) keeps every oscillator device at 1.78 V.
