# ABOC datasheet

ABOC is a 4.0 GHz integer-N charge-pump PLL for SKY130 with a dual-core, in-phase coupled LC
oscillator and a single-core fallback. It takes a 125 MHz reference and delivers a 1.0 GHz
CMOS clock into 300 fF. This datasheet covers the loop with the repaired oscillator
(replica-servoed tail, flat tap references, MIM-coupled varactor slices), the pump over its lock
window, the clock path on `vddclk`, the calibration logic and the loop model. Every circuit figure
below is from a schematic run, with estimated wire loads and junction areas, and names its bench
and corner. Unless a line says otherwise, the figures come from the whole CI run of 2026-12-25
(`.ci/run` on a clean clone of commit c1d3891, `signoff run` at tt, ss_hot and ff_cold). The
model's figures come from the event-driven model around the Verilated logic, run on the table
that the `model` bench measured from the schematics at that corner. Nothing is drawn or
extracted yet. Random jitter is not estimated yet, because the model's noise stage is not built.

## Operating conditions

| quantity | value |
|---|---|
| supply | 1.71 to 1.89 V |
| temperature | -40 to 125 °C |
| reference | 125 MHz CMOS |
| division | 32 (CML ÷2, four TSPC ÷2) |
| output | 1.0 GHz, rail to rail, into 300 fF |
| corners signed off | tt (1.8 V, 27 °C), ss_hot (ss, 1.71 V, 125 °C, R and C high), ff_cold (ff, 1.89 V, -40 °C, R and C low) |
| temperature after calibration | bank code and trim held while locked; not the whole -40 to 125 °C range (below) |

The calibration chooses the bank code and trim at the temperature the part runs at, and the
logic holds them for as long as the loop stays locked. One calibration does not cover the
whole temperature range: with the codes that a calibration at 27 °C leaves, 4.0 GHz lies beyond
the varactor's reach over the lock window at -40 °C and at 125 °C. When the tank drifts that
far, the logic sees the loss of lock, clears `lock` and calibrates again, so the clock is not
clean until the new lock. A system that lets the die heat or cool across the range after a
single calibration at power-up must expect that drop-out.

## Oscillator, both modes

From the `osc` bench at 200 steps a cycle for the band and 50 steps for the rest (schematic).
Pushing is the sum over the supply paths (the tail, the tap ladder, the cores and the bias), each
path's static reading times its .ac transfer from VDD, at twelve tone frequencies from 100 kHz to
50 MHz; the figure is the largest magnitude, with the sign of its real part.

| figure | dual-core tt | dual-core ss_hot | dual-core ff_cold | fallback tt | fallback ss_hot | fallback ff_cold | limit |
|---|---|---|---|---|---|---|---|
| band around 4.0 GHz, low end (GHz) | 3.8871 | 3.8907 | 3.8960 | 3.8942 | 3.8855 | 3.8957 | 3.9 or lower |
| band, high end (GHz) | 4.1089 | 4.1007 | 4.1055 | 4.1210 | 4.1141 | 4.1177 | 4.1 or higher |
| least overlap of adjacent codes (MHz) | 85.2 | 71.6 | 91.9 | 79.1 | 66.6 | 81.5 | 1 or more |
| code for 4.0 GHz at park | 22 | 16 | 25 | 38 | 30 | 46 | |
| trim code (detector in the deck) | 10 | 10 | 10 | 16 | 18 | 16 | |
| Kvco at park (MHz/V) | 122.8 | 104.8 | 131.1 | 115.6 | 102.2 | 115.2 | |
| Kvco spread over the lock window | 1.48 | 1.75 | 1.88 | 1.55 | 1.72 | 2.03 | 1.5 (plan) |
| supply pushing, worst tone (MHz/V) | -128.0 | -188.4 | -131.8 | -129.8 | -222.0 | -96.7 | 5 (plan) |
| static pushing by path: tail / ladder / cores / bias (MHz/V) | -3.5 / -8.4 / -1.1 / -7.5 | -27.6 / -8.3 / -0.8 / -4.2 | -10.4 / -11.7 / +1.7 / -11.9 | -3.3 / -7.6 / -2.2 / -6.8 | -15.0 / -8.5 / +0.5 / -4.8 | -7.0 / -8.2 / -1.1 / -8.3 | |
| frequency step of one trim code at the 4.0 GHz code (MHz) | -6.38 | -3.16 | -8.73 | -4.76 | -1.17 | -6.42 | 7.8 (one fine count) |
| trimmed amplitude, differential peak (V) | 1.348 | 1.267 | 1.397 | 1.322 | 1.229 | 1.388 | |
| largest device voltage (V), every terminal pair of every MOSFET and varactor and the listed tank and MIM pairs, final trim plus one at park and final trim at vctrl 0.4 and 1.4 V, 200 steps a cycle | 1.823 | 1.732 | 1.920 | 1.855 | 1.779 | 1.927 | 1.95 |
| two cores' supply power (mW) | 16.6 | 14.9 | 18.6 | | | | 13 (plan) |

The taps of the varactor ladder read 0.692 / 1.026 / 1.362 V at tt, 0.678 / 1.016 / 1.353 V at
ss_hot (1.71 V, 125 °C) and 0.704 / 1.034 / 1.367 V at ff_cold; the top tap's mirror keeps 0.243,
0.119 and 0.353 V of V_DS beyond saturation. The fallback runs 7.79 to 7.92% above dual-core mode
at the same code (DR-1). A 10 mV, 10 MHz tone transient in dual-core mode reads -69.4, -183.9 and
-55.0 MHz/V, and the sum of the paths differs from it by 9.9%, 14.5% and 24.7% at tt, ss_hot and
ff_cold. Pushing misses its 5 MHz/V at every corner: above the tail servo's bandwidth the
tail's output conductance lets its current follow VDD (Supply pushing by path, section What
limits it).

## Loop

From the `loop` bench (`benches/model.sh loop`), schematic.

| figure | tt | ss_hot | ff_cold | limit |
|---|---|---|---|---|
| lock, peak-to-peak phase error over the last 10 reference cycles (ps), settling run | 0.460 | 0.398 | 0.046 | 10 |
| lock position (ps): settling run / whole loop / model | 3.1 / 0.6 / -2.0 | -6.3 / -4.1 / 0.6 | 3.0 / 4.3 / -3.0 | |
| overshoot of a 1 ns step, settling run / model (%) | 12.4 / 13.7 | 11.6 / 11.1 | 16.5 / 18.1 | |
| first zero crossing, settling run / model (µs) | 0.146 / 0.144 | 0.122 / 0.120 | 0.146 / 0.163 | |
| model against the settling run (%) | 9.1 | 9.5 | 15.0 | 20 |
| transistor run: start ahead of the settling run's lock position (ps) | 22.6 | 10.7 | 23.3 | more than the lock positions' difference |
| transistor run: cycles over 10 minus 320; worst single cycle | 0; 0 | 0; 0 | 0; 0 | 0 |
| transistor run: pump charge over the first two cycles (fC) | -6.5 | -3.0 | -11.9 | negative |
| supply power, dual-core, in lock (mW), transistor run | 23.0 | 20.4 | 26.9 | 45 at tt |
| preset: bank code, trim code, vctrl (V) | 22, 7, 0.842 | 17, 5, 0.835 | 26, 9, 0.965 | |

The settling run has the phase-domain oscillator and divider of the two-run form, running at
4.0 GHz at the pre-runs' vctrl. The transistor run is aimed 20 ps ahead of the model's lock
position, and its first phase error reads -19.5, -17.0 and -20.2 ps at tt, ss_hot and ff_cold.
The count of the transistor run is taken in windows that start at the reference edges
moved by less than half an oscillator period, so that their bounds fall between oscillator edges
(Loop failures, section A count window's bound on an oscillator edge).

## Loop model, both modes

From the `model` bench (`signoff sim signoff/aboc.toml model --corner CORNER`): the blocks are
measured from their schematics at the corner and the model runs the RTL through the whole
sequence. Bandwidth and phase margin are taken at both ends of the Kvco window the calibrated
loop can lock in (the code's frequency LSB/2 plus one fine count either side of park), and the
table gives the bandwidth nearest a bound and the least margin. The tone is the worst of twelve
10 mV supply tones from 100 kHz to 50 MHz, with the oscillator's pushing at each tone frequency
as the model bench forms it from the supply paths. The model carries the pump's charge at equal
phase read with the loop's own PFD edges at the lock point. Lock and relock times run to a phase
error under 10 ps with lock asserted and no restart after.

The bandwidth and phase margin hold for a loop calibrated at the corner it runs at. After the
temperature moves without a new calibration, vctrl sits nearer the ends of the varactor
window, where Kvco is lower, and the loop is slower and its margin differs from the table.

| figure (model) | dual tt | dual ss_hot | dual ff_cold | fallback tt | fallback ss_hot | fallback ff_cold | limit |
|---|---|---|---|---|---|---|---|
| bank code / trim code chosen | 21 / 9 | 15 / 8 | 25 / 10 | 37 / 16 | 29 / 23 | 42 / 16 | |
| pump setting (isel) | 2 | 2 | 2 | 2 | 2 | 2 | |
| bank LSB at the code (MHz) | 17.5 | 22.4 | 14.4 | 15.5 | 18.8 | 13.3 | |
| lock window, vctrl (V) | 0.78 to 1.04 | 0.70 to 1.05 | 0.83 to 1.06 | 0.77 to 1.04 | 0.71 to 1.04 | 0.82 to 1.06 | |
| Kvco at the window ends (MHz/V) | 132 / 119 | 124 / 97 | 127 / 136 | 121 / 111 | 116 / 93 | 113 / 125 | |
| bandwidth (MHz) | 2.08 | 2.47 | 1.66 | 1.92 | 2.33 | 1.49 | 1 to 3 |
| phase margin (°) | 61.5 | 60.1 | 60.2 | 62.2 | 61.0 | 60.1 | 50 or more |
| supply tone, worst, peak-to-peak (ps) | 35.2 | 24.1 | 55.0 | 37.6 | 55.3 | 56.3 | 10 |
| worst tone frequency (MHz) | 0.96 | 0.96 | 0.96 | 0.96 | 1.69 | 0.96 | |

| figure (model) | tt | ss_hot | ff_cold | limit |
|---|---|---|---|---|
| cold lock, dual-core (µs) | 43.0 | 42.8 | 51.3 | 100 |
| relock into single-core, new bank search (µs) | 51.0 | 54.8 | 50.9 | 100 |
| relock into dual-core, new bank search (µs) | 40.9 | 41.4 | 49.1 | 100 |
| pump charge at equal phase at the lock point, loop's own edges (fC) | 0.57 | 1.26 | 0.09 | |
| PFD late flag threshold (ns) | 1.11 | 1.12 | 0.84 | 1 (plan) |
| 1 ns phase step, overshoot (%) | 14.0 | 11.3 | 17.6 | |
| 1 ns phase step, first zero crossing (µs) | 0.147 | 0.129 | 0.164 | |

The tone rows still miss, at 24.1 to 56.3 ps against 10 ps, from the oscillator's pushing above
the tail servo's bandwidth. With the pump's charge at equal phase between 0.09 and 1.26 fC at the
lock point, the cold-lock and relock rows are met at every corner.

## Blocks

| figure | bench | tt | ss_hot | ff_cold | plan |
|---|---|---|---|---|---|
| pump current, isel 10 (uA) | pump | 201.0 | 224.6 | 189.7 | |
| up/dn mismatch over vctrl 0.4 to 1.4 V (%) | pump | 0.47 | 1.63 | 0.80 | under 3 |
| charge at equal phase over vctrl 0.45 to 1.35 V and the settings (fC) | pump | -1.77 to 0.72 | -2.02 to 2.30 | -1.61 to 0.33 | within 1 |
| PFD reset pulse (ps) | pump | 254.9 | 362.2 | 187.5 | 150 to 250 |
| PFD up/dn skew (ps) | pump | -0.61 | -0.95 | -0.40 | within 10 |
| charge against Icp times the error at 0.1 ns, worst (%) | pump | 23.7 | 24.5 | 29.5 | about 10 |
| Icp·R (V) | pump | 3.41 | 4.45 | 2.76 | within 1.75x |
| reference current times the filter's own resistor (V) | bias | 0.171 | 0.223 | 0.138 | 0.1293 to 0.2262 (own row) |
| C1/(C2 + C_vctrl) | pump | 19.5 | 24.5 | 15.3 | 20 or more |
| reference spur, dual-core, worst over the window (dBc) | pump | -65.1 | -58.7 | -68.2 | -42 or lower |
| reference spur, fallback (dBc) | pump | -65.4 | -59.0 | -68.2 | -42 or lower |
| pump current settling after acquire, park exit, isel change, enable (ns) | pump | 0.80 | 1.08 | 0.66 | under 20 |
| first cycle against settled cycle after acquire (%) | pump | 3.0 | 3.7 | 2.6 | under 5 |
| `vddclk` (V) | rail | 1.534 | 1.457 | 1.610 | about 0.85 VDD |
| clock path's current on `vddclk`, idle / at 4.6 GHz (mA) | rail | 0.099 / 2.15 | 0.146 / 1.83 | 0.089 / 2.43 | |
| rail rejection, 100 kHz to 50 MHz, idle / heavy load (dB) | rail | 29.0 / 24.5 | 30.3 / 22.1 | 27.8 / 26.1 | 20 or more |
| rail settling after power-up, idle / heavy load (us) | rail | 1.78 / 1.57 | 1.97 / 1.78 | 1.57 / 1.37 | under 2 |
| pass device's margin above saturation, worse load (V) | rail | 0.141 | 0.109 | 0.169 | above 0 |
| divider chain, correct division (GHz) | clkpath | 3.3 to 5.0 | 3.3 to 5.0 | 3.3 to 5.0 | 3.5 to 4.6 |
| 1 GHz rise / fall into 300 fF (ps) | clkpath | 67.5 / 56.2 | 85.1 / 82.0 | 57.3 / 41.0 | under 100 |
| 1 GHz duty (%) | clkpath | 50.9 | 48.3 | 52.3 | 45 to 55 |
| 1 GHz pin levels (V) | clkpath | -0.020 / 1.831 | -0.020 / 1.739 | -0.017 / 1.922 | rail to rail |
| output edge alternation (ps) | clkpath | 0.71 | 0.47 | 0.53 | 1.2 (own row) |
| output buffer's largest device voltage (V) | clkpath | 1.838 | 1.741 | 1.926 | 1.95 |
| pin delay pushing from `vdd` / from `vddclk` (ps/V) | clkpath | -44 / -778 | -57 / -970 | -35 / -556 | |
| clock-path power (mW) / of it the output buffer | clkpath | 4.57 / 2.29 | 3.95 / 2.22 | 5.19 / 2.40 | 9 / 2 |

The pin levels are the extremes, including the switching kick above the supply. The pump figures
are the worst over vctrl 0.45, 0.9 and 1.35 V and the four current settings.

## Plots

- `doc/plots/tuning_tt.png`: frequency against bank code at both ends of the lock window, both
  modes, tt (`osc` bench).
- `doc/plots/lock_tt.png`: phase error after a 1 ns step in the settling run, the model from the
  bench's own table and a linear continuous-time loop of the same table, and the transistor run,
  tt (`loop` bench).

Both are made by `make plots` (`doc/plots/make_plots.py`) from the run folders of
`signoff sim signoff/aboc.toml osc --corner tt` and `signoff sim signoff/aboc.toml loop --corner tt`
on the repaired oscillator (2026-12-23, schematic), not from the CI run.
