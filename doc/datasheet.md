# ABOC datasheet

ABOC is a 4.0 GHz integer-N charge-pump PLL for SKY130 with a dual-core, in-phase coupled LC
oscillator and a single-core fallback. It takes a 125 MHz reference and delivers a 1.0 GHz
CMOS clock into 300 fF. This datasheet covers the first closed loop, the calibration logic and
the loop model. Every circuit figure below is from a schematic run, with estimated wire loads and
junction areas, and names its bench and corner. Unless a line says otherwise, the figures come
from the whole CI run of 2026-12-22 (`.ci/run` on a clean clone of commit ee7d1a9, `signoff run`
at tt, ss_hot and ff_cold). The model's figures come from the event-driven
model around the Verilated logic, run on the table that the `model` bench measured from the
schematics at that corner. Nothing is drawn or extracted yet. Random jitter is not estimated
yet, because the model's noise stage is not built.

## Operating conditions

| quantity | value |
|---|---|
| supply | 1.71 to 1.89 V |
| temperature | -40 to 125 °C |
| reference | 125 MHz CMOS |
| division | 32 (CML ÷2, four TSPC ÷2) |
| output | 1.0 GHz, rail to rail, into 300 fF |
| corners signed off | tt (1.8 V, 27 °C), ss_hot (ss, 1.71 V, 125 °C, R and C high), ff_cold (ff, 1.89 V, -40 °C, R and C low) |

## Oscillator, both modes

From the `osc` bench at 200 steps a cycle for the band and 50 steps for the rest (schematic).

| figure | dual-core tt | dual-core ss_hot | dual-core ff_cold | fallback tt | fallback ss_hot | fallback ff_cold | limit |
|---|---|---|---|---|---|---|---|
| band around 4.0 GHz, low end (GHz) | 3.886 | 3.888 | 3.887 | 3.891 | 3.884 | 3.894 | 3.9 or lower |
| band, high end (GHz) | 4.109 | 4.122 | 4.105 | 4.114 | 4.117 | 4.109 | 4.1 or higher |
| least overlap of adjacent codes (MHz) | 67.1 | 55.0 | 80.3 | 64.8 | 53.0 | 79.1 | 1 or more |
| code for 4.0 GHz at park | 23 | 17 | 28 | 38 | 30 | 48 | |
| Kvco at park (MHz/V) | 101.2 | 87.4 | 116.4 | 95.0 | 84.1 | 108.7 | |
| supply pushing (MHz/V) | -200.1 | -253.7 | -212.7 | -204.0 | -256.3 | -189.4 | 5 (plan) |
| trimmed amplitude, differential peak (V) | 1.305 | 1.255 | 1.395 | 1.323 | 1.268 | 1.385 | |
| largest device voltage (V), either mode | 1.854 | 1.779 | 1.926 | | | | 1.95 |

The fallback runs 7.5 to 7.7% above dual-core mode at the same code (DR-1).

## Loop

From the `loop` bench (`benches/model.sh loop`), schematic.

| figure | tt | ss_hot | ff_cold | limit |
|---|---|---|---|---|
| lock, peak-to-peak phase error over the last 10 reference cycles (ps), settling run | 0.51 | 0.48 | 0.008 | 10 |
| static phase error at lock (ps), settling run | -21.4 | -16.3 | -8.4 | |
| overshoot of a 1 ns step, settling run / model (%) | 13.8 / 13.5 | 10.2 / 10.7 | 16.5 / 16.8 | |
| first zero crossing, settling run / model (µs) | 0.190 / 0.176 | 0.174 / 0.157 | 0.195 / 0.173 | |
| model against the settling run (%) | 9.1 | 8.9 | 10.0 | 20 |
| transistor run: start frequency error (MHz), first error (ps) | 0.63, -26.6 | 0.58, -21.0 | -0.04, -12.8 | 1 MHz |
| transistor run: cycles over 10 minus 320; worst single cycle | 0; 0 | 0; 0 | 0; 0 | 0 |
| transistor run: peak-to-peak error over the last 10 cycles (ps) | 17.3 | 13.4 | 32.9 | |
| transistor run: pump charge over the first two cycles (fC) | -3.2 | +5.5 (wrong sign) | -2.6 | negative |
| supply power, dual-core, in lock (mW), transistor run | 21.1 | 19.5 | 24.7 | 45 at tt |
| preset: bank code, trim code, vctrl (V) | 24, 17, 0.893 | 17, 17, 0.773 | 28, 20, 0.892 | |
| preset gate's charge at release (fC) | 0.15 | 0.18 | 0.09 | |

The settling run has the behavioural oscillator and dividers of the two-run form, running at
4.0 GHz at the whole loop's preset vctrl. The transistor run starts 5 ps ahead of the settling
run's lock position; its phase still moves by 13 to 33 ps over ten cycles, which is the
remaining slow settling of its start state. At ss_hot its first charge has the wrong sign, which
puts the whole loop's own lock position about 12 ps beyond the settling run's (open in
`signoff/pending`).

## Loop model, both modes

From the `model` bench (`signoff sim signoff/aboc.toml model --corner CORNER`): the blocks are
measured from their schematics at the corner and the model runs the RTL through the whole
sequence. Bandwidth and phase margin are taken at both ends of the Kvco window the calibrated
loop can lock in (the code's frequency LSB/2 plus one fine count either side of park), and the
table gives the bandwidth nearest a bound and the least margin. The tone is the worst of twelve
10 mV supply tones from 100 kHz to 50 MHz, with static pushing at every tone frequency (the
pushing per tone frequency is not measured yet). Lock and relock times run to a phase error
under 10 ps with lock asserted and no restart after.

| figure (model) | dual tt | dual ss_hot | dual ff_cold | fallback tt | fallback ss_hot | fallback ff_cold | limit |
|---|---|---|---|---|---|---|---|
| bank code / trim code chosen | 23 / 18 | 17 / 17 | 28 / 20 | 38 / 22 | 30 / 26 | 45 / 24 | |
| pump setting (isel) | 2 | 2 | 2 | 2 | 2 | 2 | |
| bank LSB at the code (MHz) | 16.2 | 19.4 | 12.4 | 14.7 | 17.8 | 11.8 | |
| lock window, vctrl (V) | 0.75 to 1.07 | 0.67 to 1.07 | 0.83 to 1.07 | 0.75 to 1.07 | 0.67 to 1.07 | 0.82 to 1.08 | |
| Kvco at the window ends (MHz/V) | 106 / 96 | 96 / 81 | 121 / 110 | 98 / 92 | 91 / 80 | 111 / 105 | |
| bandwidth (MHz) | 1.56 | 1.98 | 1.49 | 1.51 | 1.89 | 1.42 | 1 to 3 |
| phase margin (°) | 64.5 | 63.6 | 62.7 | 64.7 | 64.1 | 62.4 | 50 or more |
| supply tone, worst, peak-to-peak (ps) | 96 | 108 | 120 | 102 | 125 | 114 | 10 |
| worst tone frequency (MHz) | 0.96 | 0.96 | 0.96 | 0.96 | 0.96 | 0.96 | |

| figure (model) | tt | ss_hot | ff_cold | limit |
|---|---|---|---|---|
| cold lock, dual-core (µs) | 300 (missed) | 300 (missed) | 300 (missed) | 100 |
| relock into single-core, new bank search (µs) | 300 (missed) | 300 (missed) | 300 (missed) | 100 |
| relock into dual-core, new bank search (µs) | 300 (missed) | 300 (missed) | 300 (missed) | 100 |
| 1 ns phase step, overshoot (%) | 14.4 | 11.1 | 16.8 | |
| 1 ns phase step, first zero crossing (µs) | 0.177 | 0.156 | 0.174 | |

The tone rows miss by a factor of ten because the oscillator pushes at about −200 to −258 MHz/V.
The model now carries the pump's charge at equal phase (3.3, 3.9 and 1.9 fC), so its static
phase error is about -16, -17 and -10 ps; the lock rule's 10 ps is never held, and the lock
rows print the run length. The table's other model figures come from the same run.

## Blocks

| figure | bench | tt | ss_hot | ff_cold | plan |
|---|---|---|---|---|---|
| pump current, isel 10 (uA) | pump | 201 | 226 | 189 | |
| up/dn mismatch over vctrl 0.4 to 1.4 V (%) | pump | 1.93 | 2.70 | 2.38 | under 3 |
| PFD reset pulse (ps) | pump | 254 | 362 | 188 | 150 to 250 |
| Icp·R (V) | pump | 3.42 | 4.46 | 2.76 | within 1.75x |
| reference spur, dual-core (dBc) | pump | -72.0 | -66.4 | -76.1 | -42 or lower |
| reference spur, fallback (dBc) | pump | -72.6 | -65.8 | -76.6 | -42 or lower |
| pump current settling after acquire, park exit, isel change, enable (ns) | pump | 0.78 | 0.99 | 0.61 | under 20 |
| first cycle against settled cycle after acquire (%) | pump | 3.9 | 7.1 | 1.8 | under 5 |
| `vddclk` (V) | rail | 1.535 | 1.459 | 1.611 | about 0.85 VDD |
| rail rejection, 100 kHz to 50 MHz (dB) | rail | 22.6 | 21.4 | 22.9 | 20 or more |
| rail settling after power-up (us) | rail | 1.66 | 1.84 | 1.61 | under 2 |
| amplitude trip over VDD | peak | 0.745 | 0.739 | 0.750 | near 0.74 |
| divider chain, correct division (GHz) | clkpath | 3.3 to 5.0 | 3.3 to 5.0 | 3.3 to 5.0 | 3.5 to 4.6 |
| 1 GHz rise / fall into 300 fF (ps) | clkpath | 60 / 52 | 78 / 73 | 46 / 37 | under 100 |
| 1 GHz duty (%) | clkpath | 48.7 | 48.7 | 48.8 | 45 to 55 |
| 1 GHz pin levels (V) | clkpath | -0.03 / 1.86 | -0.02 / 1.76 | -0.02 / 1.95 | rail to rail |
| clock-path power (mW) | clkpath | 5.05 | 4.39 | 5.66 | 7 |
| two oscillator cores (mW) | osc | 14.2 | 13.3 | 16.7 | 13 |

The pin levels are the extremes, including the
switching kick above the supply.

## Plots

- `doc/plots/tuning_tt.png`: frequency against bank code at both ends of the lock window, both
  modes, tt (`osc` bench).
- `doc/plots/lock_tt.png`: phase error after a 1 ns step in the settling run, the model from the
  bench's own table and a linear continuous-time loop of the same table, and the transistor run,
  tt (`loop` bench).

Both are made by `make plots` from the run folders of those benches.
