# Loop bench

The `loop` bench is the model bench's script run as `benches/model.sh loop`. It characterises
only what the loop's runs and the comparison with the model need, presets the whole transistor
loop to 4.0 GHz in short pre-runs, and then runs the settling run and the transistor run side by
side as two ngspice jobs. The model's phase step from the bench's own table is compared with the
settling run at the end.

## Characterisation

- The detector's trip, as in the model bench.
- The preset as the logic calibrates: the bank code nearest 4.0 GHz at vctrl = VDD/2 with a
  middle trim, the trim ramp at that code up to the last code under the detector's trip, and
  the code again at that trim. The second search starts from the first one's code, which the
  trim ramp has already run at the new trim, and ends like the logic's between two adjacent
  codes.
- The dual-core tuning at that code and trim at vctrl 0.4, 0.65, VDD/2, 1.15 and 1.4 V. vctrl
  for 4.0 GHz and Kvco come from it by linear interpolation.
- The pump currents, the filter, the vctrl load, the pump's charge at equal phase and the PFD,
  with the model bench's decks.

These form the phase-step table (`step_table.txt`). The single-core tuning, the bank bits, the
pushing, the divider, the rail and the delays are left out.

## Runs

Every run starts as the logic starts the loop: the pump parked and off, then park released and
the pump enabled together one reference cycle before the bench's preset gate lets go of vctrl.
The decks are `benches/loop_transistor.sp`, `benches/loop_settle.sp` and `benches/loop_op.sp`.
They share the reference, control bits and preset gate of `benches/loop_drive.sp`, and the
script fills in their fields.

- The preset's vctrl is the tuning curve's vctrl for 4.0 GHz, moved by what one run of the
  oscillator reads there with vctrl held as in the loop runs: the preset gate on the loop filter
  with the pump parked, and the plain trapezoidal rule (`benches/loop_osc.sp`). That run's
  offset from the curve is `network_offset_mhz`, and its settled state starts the whole loop's
  oscillator.
- The transistor run is the whole loop of `top/aboc.spice` from the start state below. It first
  holds vctrl with the pump parked and stops at 14 ns. The oscillator's frequency over its last
  two windows of 6 ns must agree within 0.5 MHz, and an fb edge must have come from 6 ns on
  (else the hold goes on for another window, up to 68 ns). The frequency must lie within 1 MHz
  of 4.0 GHz, and the rail must drift by less than 5 mV in 20 ns. When
  the hold misses, the run ends there and starts once more with vctrl preset from its own
  frequency on the curve shifted by the offset read; a second miss fails the bench. The
  reference is then set from the run's own fb edges, and the run goes on for 11.5 reference
  cycles after the release. It gives `count_err` over the last ten cycles and
  `cycle_count_err` for the worst single cycle, `transistor_pp_ps`, `correction_ok` and
  `power_mw`, the mean supply power over the last ten cycles with the output buffer driving
  300 fF behind an estimated 150 µm of met3.
- The settling run keeps the bias, the clock rail, the PFD, the pump, the filter and the fb
  level shifter on transistors, and stands in a phase-domain oscillator and divide-by-32
  (`benches/standin/vco_div.spice`, never part of the product netlist). Its Kvco is the tuning
  slope at the preset, its vctrl load the oscillator's measured load, and its fb edge takes the
  20 to 80% time of the whole loop's own clk125m edge in the hold (`fb_rise_ps`). It runs at
  4.0 GHz at the whole loop's vctrl, with kit diodes on the bias outputs and the clock path's
  mean current on the rail as the hold reads it, and starts once the hold has passed, with fb
  1 ns ahead of ref. From 1 µs after the release it runs on ten reference cycles
  at a time until its last two windows of ten cycles agree within 1 ps (`settle_time_us`), and
  fails at 8.8 µs. It gives `lock_pp_ps`, its lock position (`lock_static_ps`, the mean of its
  last ten cycles) and the transistor side of the comparison.
- `make loop-whole` runs the settling run itself on transistors at tt (`LOOP_FORM=whole`,
  through `benches/loop_whole.toml` for its longer time-out), with the same rule for settling.

Both runs stop where the bench asks and go on from there, so nothing is simulated twice. At each
stop the deck writes its vectors, and the bench reads them and gives the next commands (ngspice
`alter` of the reference, acquire and release sources, the next stop, or quit) through a named
pipe. The reference is set so that the first ref edge after the release sees the intended
error: its first edge on the first fb edge at least 1.5 ns past the stop, predicted from the
last, and at a second stop just past that edge the reference is moved so that its third edge,
the first after the release, lies two fb periods later. The dividers' first edges lie off their
later ones (one at 0.5 ns at tt, two by 3.3 ns at ss_hot), so only edges from 6 ns on are
taken. The fb period is 32 over the hold's last frequency window, and two periods are used
because the whole loop's fb edges alternate by about 10 ps from one cycle to the next.

## Start state

The start state gives a value to every node of the whole loop but the oscillator's own, and the
operating point holds them while it solves the rest. The tanks and the slow nodes (slices, taps,
tail and servo nodes, bank switches) start as the oscillator bench starts a run from a settled
one, from the oscillator run in the loop's vctrl network: the tanks at the coil current of its
swing, and each slow node off its settled level by the jump it takes when the tanks swing. The
detector, the divider and the bias outputs take their block operating points, the loop core and
the clock rail theirs with the clock path's mean current on the rail, and every other node the
whole loop's `optran` state. vctrl and the filter's zero start at the preset. The rail's load is
first the CML divider's current in the oscillator run plus 0.51 mA per volt of VDD for the rest
of the clock path, and after a missed hold the load read from the hold's regulator.

## Start position

The two runs share the PFD, the pump and the filter but not their lock positions: the settling
run's 40 ps step limit reads the pump's few fC of net charge about 1.5 fC high at tt, and the
fb edge and the rail differ (loop failure notes). So the transistor run starts far enough ahead
that the sign of its first charge does not depend on which of them is right.

- `lock_model_ps` is the static error of the model's phase step over 2.2 µs, known before
  either run.
- `lock_static_ps` is the settling run's lock position.
- `lock_whole_ps` is the whole loop's own, from the transistor run: for each of the ten cycles
  after the release, the error less the pump's net charge over the period centred on the ref
  edge divided by Icp, averaged.
- `lock_gap_ps` is the difference of the last two.

The run starts 20 ps, twice the lock rule, ahead of `lock_model_ps`. Once both runs are done,
its lead over `lock_static_ps` (`start_lead_ps`) must exceed `lock_gap_ps`. If it does not, the
run is repeated from `lock_static_ps` with twice the gap or 20 ps of lead, whichever is more.
`correction_ok` is 1 when the pump's net charge over the first two cycles after the release
(`correction_fc`, read at its switch channels) lowers vctrl and the start lies further ahead than the gap. The
start moves only with the measured lock positions, never with the sign of the charge.

## Preset gate

The bench's transmission gate holds vctrl until the release. A run with the pump off reads vctrl
before and 1 ns after the gate opens, and `preset_charge_fc` is that step times C2 plus the
oscillator's load.

## Model against transistors

`aboc_model --step` runs the model's phase step from the bench's own table at the preset code
and trim, isel 10. `aboc_meas agree` pairs its ref edges in order with those of the settling run
from the release, and prints

    model_err_pct = 100 · rms(e_model − e_transistor) / rms(e_transistor)

over the settling run's edges (124 at tt, at least 120), with the overshoot and the first
crossing of the static error of both series. The static error of each is the mean of its last
ten edges, so both shape figures are read against where each series stands at the end of the
settling run, not against the model's final static error.

## CPU time

The bench prints its CPU time by stage at the end (`loop at C: cpu by stage`). The
characterisation stage opens with the preset's oscillator runs and takes the shared model
bench decks after them; the detector ramp before it counts as set-up. A hold that misses is
counted as the pre-run stage. The settling run's subshell ends only when the bench waits for it,
so its CPU time counts in the settling run stage.

All runs below are `signoff sim signoff/aboc.toml loop --corner C --samples 0` on the
schematic, on one shared 8-core machine, which ran this bench about 2.2 times slower than the
fastest whole CI run (894 s at tt before). Before is the bench at commit 24bf0f8, after is this
bench.

| stage, s | tt before | tt after | ss_hot after | ff_cold after |
|---|---|---|---|---|
| detector ramp and characterisation | 326 | 251 | 325 | 277 |
| vctrl load, oscillator in the loop's network, preset gate, start state | 30 | 40 | 38 | 52 |
| pre-runs | 363 | 0 | 0 | 0 |
| transistor run | 521 | 505 | 444 | 611 |
| settling run | 692 | 243 | 285 | 280 |
| total | 1931 | 1039 | 1093 | 1220 |

The same work counted in time points, which the machine's load does not move:

| run | tt before | tt after | ss_hot after | ff_cold after |
|---|---|---|---|---|
| whole loop at 5 ps | 39,720 (2 × 44 ns and 110.6 ns) | 23,738 (117.6 ns) | 24,174 | 23,955 |
| settling run at 40 ps | about 62,800 (44 ns and 2.23 µs) | 28,300 (1.03 µs) | 39,135 (1.43 µs) | 29,845 (1.03 µs) |

- The whole loop's oscillator starts settled and in the loop's own vctrl network, so one run
  with a 14 ns hold replaces the pre-runs, and the run goes on from its hold.
- The settling run keeps only the three vectors it writes (about 12% of its time at the same
  counts) and ends at the first window pair that agrees from 1 µs on.
- The second code search of the preset starts from the first one's code, which takes two
  oscillator runs at tt where the search from code 32 took four (13 s against about 29 s).

The whole loop's run (about 21 ms a time point at tt, 4.2 Newton iterations) and the settling
run (about 8.5 ms a point, 4.4 iterations) are now the larger part, then the shared decks of the
characterisation: the pump's DC sweep at four settings, the PFD run with its late-flag lags and
the pump's charge at equal phase. The attempts at cutting the runs' cost a point are in the loop
failure notes; the 40 ps limit of the settling run and the 5 ps step of the whole loop set it.

## Figures

All from runs at commit bd082bb on the schematic: `make loop` at tt, `signoff sim
signoff/aboc.toml loop --corner C --samples 0` at ss_hot and ff_cold.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| lock_pp_ps | 0.52 | 0.44 | 0.011 |
| lock_static_ps | −21.2 | −16.5 | −10.2 |
| lock_whole_ps | −10.9 | −17.8 | −2.3 |
| lock_model_ps | −15.4 | −15.4 | −10.1 |
| lock_gap_ps | 10.3 | 1.3 | 7.9 |
| transistor_start_ps | −36.0 | −34.8 | −29.7 |
| start_lead_ps | 14.7 | 18.3 | 19.4 |
| correction_fc | −12.7 | −7.2 | −10.1 |
| correction_ok | 1 | 1 | 1 |
| count_err, cycle_count_err | 0, 0 | 0, 0 | 0, 0 |
| pre_run_err_mhz | 0.73 | 0.62 | −0.07 |
| fb_rise_ps | 85.7 | 106.4 | 75.5 |
| power_mw | 21.1 | 19.5 | 24.7 |
| model_err_pct | 10.1 | 10.3 | 10.8 |

The start rule held at the first try at every corner, so no run was repeated. `make loop-whole`
was not run.

## Figures with the repaired oscillator

Runs of `signoff sim signoff/aboc.toml loop --corner C --samples 0` on the schematic after the
oscillator repair (replica-servoed tail, MIM-coupled slices), the pump over its window and the
clock path on `vddclk` were merged, each beside five to eight other ngspice jobs on 8 cores. The
ss_hot run was taken before the count windows were moved off the reference edges (Loop failures,
section A count window's bound on an oscillator edge); its count is shown as read then and as
`aboc_meas lock` reads the same waveform now.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| lock_pp_ps | 0.145 | 0.338 | 0.071 |
| lock_static_ps | +2.27 | −5.15 | +3.08 |
| lock_whole_ps | +2.87 | −3.38 | +5.74 |
| lock_model_ps | −4.39 | +1.00 | −2.16 |
| lock_gap_ps | 0.61 | 1.77 | 2.66 |
| transistor_start_ps | −40.7 | −31.9 | −23.2 |
| start_lead_ps | 43.0 | 26.7 | 26.3 |
| correction_fc | −14.8 | −9.2 | −14.1 |
| correction_ok | 1 | 1 | 1 |
| count_err, cycle_count_err | 0, 0 | 1, 1 then; 0, 0 now | 0, 0 |
| pre_run_err_mhz | 0.05 | 0.31 | −0.71 |
| fb_rise_ps | 74.5 | 87.4 | 62.7 |
| power_mw | 22.9 | 21.8 | 26.9 |
| model_err_pct | 7.5 | 8.9 | 5.6 |
| CPU (s): characterisation / pre-runs / transistor / settling / total | 344 / 452 / 337 / 398 / 1408 | 404 / 385 / 357 / 493 / 1664 | 426 / 428 / 479 / 685 / 2048 |

With the pump's charge at equal phase near 0.5 fC at the lock point, the settling run now locks
within 5.2 ps of zero at every corner, where it locked at −21.4, −16.3 and −8.4 ps before. The
servoed tail settles more slowly than the first core's, so every corner took four pre-runs (one
whose windows disagree is lengthened to 32 or 44 ns) to reach 1 MHz, and the bench is 2.3 to 3.4
times over its 600 s budget in these runs (open in `signoff/pending` with the CI time).

## Figures without pre-runs

Runs of `signoff sim signoff/aboc.toml loop --corner C --samples 0` on the schematic (the CPU
runs above). Before is the second whole CI run (commit 2c209ee) as the README gives it, and at
tt also the run of commit 24bf0f8 in the same session.

| figure | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|
| lock_pp_ps | 0.471 | 0.566 | 0.332 | 0.370 | 0.073 | 0.148 |
| count_err, cycle_count_err | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| correction_fc | −12.4 | −6.6 | −9.6 | −3.3 | −14.4 | −11.1 |
| model_err_pct | 7.7 | 7.2 | 8.8 | 8.0 | 5.9 | 4.8 |
| power_mw | 23.5 | 23.5 | 21.8 | 21.8 | 26.9 | 26.9 |
| settle_time_us | 2.2 | 1.0 | 2.2 | 1.4 | 2.2 | 1.0 |
| lock_static_ps | 3.02 | 9.71 | | −1.84 | | 14.15 |
| lock_whole_ps | 0.82 | 0.59 | | −3.58 | | 2.72 |
| lock_gap_ps | 2.21 | 9.12 | | 1.74 | | 11.43 |
| transistor_start_ps | −35.4 | −20.6 | | −17.6 | | −18.3 |
| start_lead_ps | 38.5 | 30.3 | | 15.8 | | 32.5 |
| pre_run_err_mhz | −0.11 | +0.16 | | +0.32 | | −0.77 |
| network_offset_mhz | | 2.32 | | 1.66 | | 2.10 |
| vset_v | 0.8456 | 0.8486 | | 0.7887 | | 0.9018 |

Every row is met at the three corners. The figures of the README's results table that moved:

- `lock_pp_ps` (rows lock_typical and lock_corners) reads the last ten cycles of a settling run
  that now ends when its rule holds, at 1.0 µs at tt instead of 2.2 µs. The settling run's phase
  still creeps there: its last two windows at tt read 10.62 and 9.71 ps, within the rule's 1 ps,
  and its lock position reads 6.7 ps higher than at 2.2 µs (the run of 24bf0f8 read 9.3 ps about
  1.05 µs after its release and 3.0 ps at 2.2 µs), so the peak to peak holds more of the creep.
  Every corner stays under 0.6 ps against the 10 ps rule.
- `correction_fc` follows the start's distance from the lock position. The run now starts where
  it is aimed (−20.6 ps against −22.5 ps asked at tt), where the pre-run's alignment carried the
  period of its last window, at 38 to 44 ns, back to edges at 10 ns, where the oscillator still
  ran 2 to 4 MHz faster, and started 13 ps further out. The sign is right at every corner.
- `model_err_pct` is taken over 1.0 µs (124 edges at tt) instead of 2.2 µs. The model's slow
  tail, from the filter zero's 470 ns, departs from the settling run's by up to 12 ps between 1
  and 2.2 µs, so the shorter comparison reads lower: the tt series of 24bf0f8 cut to 1.1 µs reads 7.35% against
  7.72% over all of it, and the new run 7.21%.
- The settling run's shape figures (`settle_overshoot_pct`, `model_overshoot_pct` and the zero
  crossings) are read against each series' mean of its last ten edges, which at 1 µs is not yet
  the model's static error (22.9 ps at tt against −2.4 ps at 2.2 µs), so the model's overshoot
  reads 11.0% against 13.6% at tt.

