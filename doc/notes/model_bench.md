# Model bench

The loop model (`build/bin/aboc_model`) runs the Verilated logic around an event-driven loop, and
every number it knows about the analog blocks comes from one table a corner. The `model` bench
(`benches/model.sh`) measures that table at the corner from the blocks' schematics, through
`$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, writes it as `model_table.txt` in its run folder, runs
the model on it and passes the model's `name = value` lines on as its figures. If the model is
missing or fails, the bench fails and prints no figure of its own in their place. The model's own
`cpu_s` is passed on as `model_cpu_s`, because the bench prints `cpu_s` for itself.

`MODEL_TABLE_ONLY=1` stops the bench once the table is written, for work on the characterisation
alone. The default path always runs the model.

## What is measured

Every run is a committed deck (`benches/model_*.sp`, with `@NAME@` fields the script fills) or
an oscillator deck written by `benches/osc_lib.sh`. Each run is one ngspice job with one thread,
and any failed run or measurement stops the bench. After the detector the bench runs three lanes
side by side, each a background shell with its own CPU by stage: the dual-core oscillator, the
fallback oscillator, and the pump sweep, loads, divider chain, rail and clock pushing. They
share no run, no preset and no file, so each lane runs the decks it ran in order before, from
the same starts. The lock point, the pump's readings, the charge and PFD run, the table and the
loop model follow once all three have ended. A lane that fails stops the others and the bench.
The loop form runs the detector, its first code search and the pump sweep and loads as three
lanes, then the rest of its characterisation in order.

| table keys | how | deck |
|---|---|---|
| `amp_trip_v` | peak ramped from 0.68 to 0.80 of VDD and back at 1.35 mV/ns (the peak bench's rate) through 500 ohm a side; mean of the peaks at the rising and falling crossing of `amp_hi`. A stop condition ends the run at the falling crossing | `model_peak.sp` |
| `MODE_bit_inv2` | code 32 and code 32 with each bit toggled, at park and at the search trim | oscillator |
| `MODE_ref_code` | the code the bit model puts nearest 4.0 GHz | none |
| `MODE_trim`, `MODE_amp_v` | differential peak at the reference code at park: the trims the trip search reads, the search trim, and 12 and 24 | oscillator |
| `MODE_amp_exponent` | ln(a32/a_ref)/ln(f32/f_ref) from the differential peak and frequency at code 32 and at the reference code, both at the search trim at park | oscillator |
| `MODE_vctrl_v`, `MODE_freq_hz` | reference code at the final trim, vctrl 0.4, 0.65, park, 1.15 and 1.4 V | oscillator |
| `MODE_push_hz_v` | reference code, final trim, park, vdd moved 50 mV either way (bias included) | oscillator |
| `icp_up_a`, `icp_dn_a`, `pump_vmin_v`, `pump_vmax_v` | DC sweep of vctrl through 0.5 kohm at each isel, up held on in one copy and dn in another | `model_pump_dc.sp` |
| `filter_r_ohm`, `filter_c1_f`, `filter_c2_f` | filter alone, AC at 340 kHz, R and C1 from the zero node | `model_park.sp` |
| `cvctrl_f` | pump enabled and out of park plus the whole oscillator (both cores, dual-core, trim 16, code 32), AC at 10 MHz from a 50 us pseudo-transient operating point | `model_loads.sp` |
| `park_v`, `park_r_ohm` | pump parked with the filter on vctrl: DC operating point, and 1/Re(1/Z) at 100 Hz | `model_park.sp` |
| `pump_q_zero_c` | PFD, pump, bias and the real filter with a MIM plate for the cores' load, acquired from park; ref through 50 ohm, an inv_2 and an inv_4 and fb from a clock on a bench rail through the fb level shifter, as in the loop; the net switch-channel charge of the last of seven cycles, referred to equal phase at the PFD pins by Icp times their skew, less (Iup − Idn) times the reset pulse | `model_pump_zero.sp` |
| `pfd_reset_s` | same run: mean up and dn width over the last four of the seven cycles, less half the pins' skew, by which one pulse starts early | `model_pump_zero.sp` |
| `late_s` | same run: after the seven cycles a second source in series with fb's clock gives it lags of 0.5 to 1.1 ns in 0.1 ns steps, and up to 1.7 ns in a second run when `late` is still clear at 1.1 ns; the reset pulse plus the lag at the pins (the lag plus the pins' skew) half way between the last that leaves `late` clear and the first that sets it | `model_pump_zero.sp` |
| `div_max_hz` | the whole clock path, its input rising from 4.4 to 5.8 GHz at 28 MHz/ns after 12 ns at 4.4 GHz; each stage on its own edges: two input edges between output edges of a divider, one for the converter and the shifters; the input frequency at the first period that holds a wrong count | `model_div.sp` |
| `rail_settle_s`, `rail_slow_settle_s` | rail and bias from a 1 us supply ramp with bias_en following the supply, settle held high (6 us run) or held low (400 us run); entry into 1% of the final value, the mean over the run's last 50 us | `model_rail_up.sp` |
| `tone_hz`, `rail_gain` | AC gain from vdd to vddclk with the steady load, at twelve log-spaced tones from 100 kHz to 50 MHz | `model_rail_ac.sp` |
| `out_delay_*`, `fb_delay_*` | the clock path on a bench rail at 4 GHz, four runs of 48 ns from their own operating points: vddclk 15 mV below and above 0.85 VDD, vdd 30 mV below and above; clk1g edges both ways and fb rising edges read against the drive's zero crossings over 16 to 32 and 32 to 48 ns, which must agree within 0.2 ps | `model_clk_push.sp` |

The rail runs carry the clock path's own current as a load that scales with vddclk, at two
values: the path's operating point with the oscillator stopped (`model_rail_idle.sp`) and its
mean current in a run at 4.6 GHz on a bench rail (`model_rail_steady.sp`), over the second of two
tap periods from 4 ns, which must agree within 1%. Settling and gain keep the worse load.

### Oscillator steps

The oscillator runs follow the logic's calibration. The trim at code 32 is found as the logic's
ramp ends (the last trim whose swing stays at or under the measured trip), and the six bit runs
use it, because every trial of the search runs at that trim. The bit model
f⁻² = f(32)⁻² + Σ (b_i − b_i(32))·inv2_i gives the reference code, the same trip search gives
the final trim there, and the tuning and pushing runs use that trim. Every run follows the
settling rule of the oscillator benches (`benches/osc_lib.sh`, and the note on the oscillator),
at 50 steps a cycle, the step of the loop run (DR-10).

### Choices that set a value

- The pump's compliance ends are the vctrl at which the current falls to half its value at
  park, taken at the current setting with the narrowest range.
- The park path conducts only with both `park` and `en` set (`cp`'s `hold` is their AND), so
  `park_v` and `park_r_ohm` are read in that state. The logic's calibration steps drive park
  high with cp_en low, which leaves vctrl undriven (see below).
- `div_max_hz` is the frequency at the first period that miscounts. When none does, the table
  holds the top of the ramp and says in a comment that it is a lower bound. The ramp ends above
  every code the search can try at these corners. Edges are counted rather than input phase,
  because a stage's delay grows near its limit and would shift a phase count.

## Static today, later per tone

`MODE_push_hz_v` holds one static pushing figure, from ±50 mV on vdd, repeated at every tone
frequency, and the table says so in a comment. Pushing per tone frequency (each path's static
sensitivity times its own transfer from vdd, R3-13) comes with the oscillator repair. The noise
runs (impulse sensitivity and .noise, R3-11) are not in the bench yet, so the model has no
jitter figures from it. The table also holds the frequency at the final trim only, while the
search trials run at the search trim: the core turns swing into frequency at about -390 MHz per
volt, so the model does not see the few tens of MHz between the two.

## CPU time

CPU time is user plus system time of the script and every ngspice run, as the bench prints it
at exit (`cpu_s`). The runs are `signoff sim signoff/aboc.toml model --corner C`, one at a
time, on the schematic.

| corner | CPU (s) | oscillator runs extended |
|---|---|---|
| tt | 358 | 3 |
| ss_hot | 384 | 7 |
| ff_cold | 416 | 8 |

Those runs were of the first core. With the repaired oscillator (replica-servoed tail, MIM-coupled
slices, pushing by path) and the pump over its window, the same bench read 895 s at tt (run beside
three oscillator benches), 810 s at ss_hot and 603 s at ff_cold (each beside five to eight other
ngspice jobs on 8 cores, so above an idle machine's figures); the CI run's figures are in the
README. The oscillator part grew from about 210 to about 390 s at tt, from longer settling of the
servoed tail and the four pushing transfer runs, and the loads deck takes about 57 s for its
transient operating point (Oscillator failures). That is above the 10 core-minutes a corner we
hold the bench to; it stays open with the CI time.

At the first core, all three were under the 10 core-minutes a corner. The oscillator takes
about 40 runs a corner at 50 steps a cycle, and the detector ramp, the divider ramp, the PFD
run and the delay run take 25 to 45 s each; the rest is a few seconds. An extended run is one
that had to be simulated again for longer before it settled.

### CPU by part after the cut

The CI run of commit 12a1244 read 834, 834 and 979 s at tt, ss_hot and ff_cold, on a loaded
machine. After the cut the bench reads 604.2 s at tt, 574.0 s at ss_hot and 707.1 s at ff_cold
(`signoff sim signoff/aboc.toml model --corner C --samples 0`, schematic, each run beside one
other ngspice job), and the whole CI run of commit 8444381, with the damped oscillator deck, read
530.6, 545.1 and 615.5 s, of which the oscillator runs took 280, 307 and 339 s. The parts at tt, in seconds from the run folders' file times:

| part | CI run (loaded) | same decks alone | after |
|---|---|---|---|
| detector ramp | 61 | 44 | 37 |
| oscillator table | 479 | | 349 (334 of ngspice) |
| pump DC sweep | 63 | 49 | 28 |
| loads (lock, then filter and park) | 91 | 68 | 9 |
| pump charge at equal phase | 23 | 16 | 17 |
| PFD | 67 | 44 | 36 |
| divider chain | 45 | 29 | 29 |
| rail | 41 | 32 | 31 |
| clock pushing | 100 | 83 | 66 |

The oscillator part is unchanged by the cut, and its ngspice time reads 334, 322 and 416 s at the
three corners. It is the shared oscillator code's and holds the bench above 380 s a corner
(Loop model failures, bench CPU). The loop bench's characterisation at tt read 231 s by its own
count, against 314 s in the CI run (`signoff sim signoff/aboc.toml loop --corner tt --samples 0`,
1104.8 s in all with the loop's own runs unchanged).

Every oscillator, pump, PFD, detector, divider and rail figure of the final runs is bit for bit
the CI run's, and so are the codes and trims. Only these rows moved, within the solver's or the
window's tolerance:

| row | corner | CI run | after |
|---|---|---|---|
| `cvctrl_f` | tt / ss_hot / ff_cold | 1.16791 / 1.01549 / 1.34254 pF | 1.16790 / 1.01549 / 1.34253 pF |
| `park_v` | tt / ss_hot / ff_cold | 0.902256 / 0.857828 / 0.946922 V | 0.902264 / 0.857823 / 0.946922 V |
| `park_r_ohm` | tt / ss_hot / ff_cold | 20169 / 24026 / 17059 | 20165 / 24033 / 17059 |
| `out_delay_vddclk_s_v` | tt / ss_hot / ff_cold | -778.32 / -970.01 / -556.34 ps/V | -778.33 / -970.01 / -556.35 ps/V |
| `out_delay_vdd_s_v` | tt / ss_hot / ff_cold | -43.84 / -57.31 / -35.24 ps/V | -43.85 / -57.39 / -35.23 ps/V |
| `fb_delay_vddclk_s_v` | tt / ss_hot / ff_cold | -1281.28 / -1809.97 / -844.05 ps/V | -1281.28 / -1809.60 / -844.10 ps/V |
| `fb_delay_vdd_s_v` | tt / ss_hot / ff_cold | -5.79 / 7.55 / -9.40 ps/V | -5.79 / 7.56 / -9.38 ps/V |

The operating points differ because the lock circuit and the parked pump no longer share one
Newton solve. The loop model's figures moved in the fifth or sixth digit with them, for example
the cold lock at tt from 52.672 to 52.664 us and the dual-core tone at ss_hot from 28.2323 to
28.2303 ps.

### CPU by stage

The bench prints its CPU by stage at exit. On commit c22a66e it read 693.1 s at tt, 705.7 s at
ss_hot and 768.5 s at ff_cold, on a busy machine, of which the oscillator runs took 433, 468 and
467 s (`signoff sim signoff/aboc.toml model --corner C --samples 0`, schematic). The pump charge
and the PFD's late flag now come from one run that stops where late rises, the detector run
stops at its falling crossing, and the load, rail and 4.6 GHz runs are shorter; by ngspice's
iteration counts that is about 9% of the bench at tt. The
stages before and after, the rows that moved and the attempts are in Loop model failures, section
Bench CPU toward 200 s a corner.

## Tables

The tables of the three runs are kept as `tests/cases/model_tt.table`, `model_ss_hot.table` and
`model_ff_cold.table` for the logic bench. They and the figures below are the first core's (runs
of 2026-12-22). With the repaired oscillator's tables three of the logic bench's final-code checks
fail (R4-2), so the committed tables stay until the calibration work takes the fine count at the
final trim (open in `signoff/pending`); the model's figures with the repaired oscillator are in the
datasheet. Key values from them (schematic, model bench,
signoff sim at each corner):

| key | tt | ss_hot | ff_cold |
|---|---|---|---|
| dual / single reference code | 22 / 39 | 16 / 30 | 28 / 47 |
| dual frequency at the reference code, 0.4 / park / 1.4 V (GHz) | 3.978 / 4.028 / 4.068 | 3.980 / 4.021 / 4.058 | 3.938 / 3.998 / 4.040 |
| single frequency at the reference code, 0.4 / park / 1.4 V (GHz) | 3.945 / 3.989 / 4.027 | 3.959 / 3.997 / 4.033 | 3.921 / 3.974 / 4.013 |
| dual / single static pushing (MHz/V) | -203 / -200 | -258 / -255 | -213 / -194 |
| detector trip (V, differential peak) | 1.342 | 1.264 | 1.417 |
| Icp up at isel 0 / 3 (uA) | 100.6 / 251.2 | 113.1 / 282.0 | 94.7 / 236.4 |
| pump compliance, vmin / vmax (V) | 0.073 / 1.729 | 0.104 / 1.621 | 0.056 / 1.831 |
| PFD reset pulse (ps) | 260 | 368 | 192 |
| late_s (ns) | 1.31 | 1.32 | 0.94 |
| filter R (kohm) / C1 (pF) / C2 (pF) | 16.98 / 27.66 / 0.514 | 19.80 / 30.91 / 0.579 | 14.58 / 24.56 / 0.453 |
| vctrl load (pF) | 0.679 | 0.638 | 0.703 |
| park voltage (V) / park resistance (kohm) | 0.902 / 20.2 | 0.858 / 24.0 | 0.947 / 17.1 |
| highest correct divider input (GHz) | 5.8 or more | 5.149 | 5.8 or more |
| rail settling, settle high / low (us) | 1.66 / 167.5 | 1.84 / 182.6 | 1.61 / 148.6 |
| worst rail gain over the tones | 0.074 | 0.081 | 0.071 |
| output path delay per V of vddclk / vdd (ps/V) | -624 / -282 | -850 / -349 | -431 / -262 |
| fb path delay per V of vddclk / vdd (ps/V) | -1267 / -137 | -1518 / -343 | -872 / -147 |

The loop model's figures from the same runs:

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| dual code / trim | 23 / 18 | 17 / 17 | 28 / 20 |
| single code / trim | 38 / 22 | 29 / 25 | 45 / 24 |
| dual BW (MHz) / PM (deg) | 1.565 / 64.5 | 1.983 / 63.6 | 1.491 / 62.7 |
| single BW (MHz) / PM (deg) | 1.514 / 64.7 | 1.911 / 63.9 | 1.424 / 62.4 |
| cold lock / single relock / dual relock (us) | 46.8 / 53.8 / 44.8 | 55.6 / 48.0 / 54.6 | 55.0 / 53.1 / 52.5 |
| dual / single supply tone (ps p-p) | 96.1 / 101.9 | 108.3 / 110.8 | 120.4 / 114.0 |
| phase step overshoot (%) | 14.4 | 11.1 | 16.8 |

The tone rows follow from the static pushing of about -200 MHz/V (R3-6), which the oscillator
repair has to bring to 5 MHz/V. The PFD reset pulse reads 368 ps at ss_hot here, as the mean of
the up and dn widths at VDD/2 with the pump as the PFD's load.

## Open items

- The pump parks vctrl only while its `en` is high, and the logic holds `cp_en` low in every
  calibration step with `park` high. One of the two has to change before the transistor loop
  runs a calibration; the model takes the park values as if parked.
- Pushing per tone frequency and the noise stage, as above.
- The oscillator's ladder taps settle over about 80 ns, slower than the settling rule can see
  (see the oscillator's failure notes). The bench's runs carry them from run to run, so a table
  holds them part of the way to their final values.
