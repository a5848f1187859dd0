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
  the code again at that trim.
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

- The pre-runs are the whole loop of `top/aboc.spice` for 44 ns with vctrl held and the pump
  parked, from the start state below. The oscillator's frequency over 32 to 38 ns and 38 to 44 ns
  must agree within 0.5 MHz (else the pre-run is made 12 ns longer, up to 68 ns), and vctrl is
  preset again until the second window is within 1 MHz of 4.0 GHz and the rail drifts by less
  than 5 mV in 20 ns. The first new preset shifts the oscillator bench's curve by the offset
  read, later ones take the secant through the last two pre-runs.
- The settling run keeps the bias, the clock rail, the PFD, the pump, the filter and the fb
  level shifter on transistors, and stands in a phase-domain oscillator and divide-by-32
  (`benches/standin/vco_div.spice`, never part of the product netlist). Its Kvco is the tuning
  slope at the preset, its vctrl load the oscillator's measured load, and its fb edge takes the
  20 to 80% time of the whole loop's own clk125m edge in the last pre-run (`fb_rise_ps`). It runs
  at 4.0 GHz at the pre-runs' vctrl, with kit diodes on the bias outputs and the clock path's
  mean current on the rail. It starts with fb 1 ns ahead of ref and runs 2.2 µs after the
  release, or twice as long until its last two windows of ten reference cycles agree within
  1 ps, and fails at 8.8 µs. It gives `lock_pp_ps`, its lock position (`lock_static_ps`, the
  mean of its last ten cycles) and the transistor side of the comparison.
- The transistor run is the whole loop from the last pre-run's state for 11.5 reference cycles
  after the release. It gives `count_err` over the last ten cycles and `cycle_count_err` for the
  worst single cycle, `transistor_pp_ps`, `correction_ok` and `power_mw`, the mean supply power
  over the last ten cycles with the output buffer driving 300 fF behind an estimated 150 µm of
  met3.
- `make loop-whole` runs the settling run itself on transistors at tt (`LOOP_FORM=whole`,
  through `benches/loop_whole.toml` for its longer time-out), with the same rule for settling
  but no second try.

The reference's delay is set from the pre-run so that the first ref edge after the release sees
the intended error. The reference is aligned on the second fb edge of the run (11 to 13 ns),
because the dividers' first edge lies off their later ones (by 190 ps at ss_hot). The fb period carried forward is 32 over the pre-run's last frequency
window, because the whole loop's fb edges alternate by about 10 ps from one cycle to the next.

## Start position

The two runs share the PFD, the pump and the filter but not their lock positions: the settling
run's 40 ps step limit reads the pump's few fC of net charge about 1.5 fC high at tt, and the
fb edge and the rail differ (loop failure notes). So the transistor run starts far enough ahead
that the sign of its first charge does not depend on which of them is right.

- `lock_model_ps` is the static error of the model's phase step, known before either run.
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

over the 274 edges, with the overshoot and the first crossing of the static error of both
series. The static error of each is the mean of its last ten edges.

## CPU time

The bench prints its CPU time by stage at the end. The table holds `signoff sim
signoff/aboc.toml loop --corner tt --samples 0` at commit 352c22e (before) and `make loop` at
commit bd082bb (after), both in one session on a shared 8-core machine with a load average of
about 5, on the schematic. The same bench took 1108 s in the whole CI run at tt before, so this
session's times run about 1.5 times the CI run's.

| stage at tt | before, s | after, s |
|---|---|---|
| characterisation (model bench decks and the preset's oscillator runs) | 186 | 200 |
| preset, preset gate and start state | 20 | 21 |
| pre-runs (two of 40 ns before, two of 20 ns after) | 398 | 109 |
| settling run | 544 | 303 |
| transistor run | 506 | 270 |
| total CPU | 1654 | 904 |
| wall | 1654 | 633 |

At the other corners, after: ss_hot 904 s of CPU and 635 s of wall, ff_cold 1148 s and 822 s
(three pre-runs, and 252 s of characterisation). That is still above the 10 core-minutes a corner
asked of this bench, by about 1.5 to 1.9 times in this session. What is left is set by the step
counts below, and the attempts to cut it further are in the loop failure notes.

- The whole loop's runs use KLU, which halves the time of a 5 ps step (20 s against 38 s for the
  same 6 ns at tt, frequencies within 20 kHz). It also takes a third off the settling run.
- The pre-runs last 20 ns instead of 40 ns, and the run's first ref edge comes with the second
  fb edge (11 to 13 ns) instead of at 30 ns.
- The settling run and the transistor run run side by side, so the wall time holds the longer of
  the two.

The settling run spends its time on the loop core, not on its stand-in: some 600 transistors,
most of them in the kit cells of the PFD and the pump, loaded about 4.4 times a step at about
200 steps a reference cycle. The step limit of 40 ps sets that count. A phase-domain stand-in
does not lift it: with a limit of 100 ps or more the time step crosses the fb edge in one step
(lock_pp_ps 3.7 ps at 100 ps, 124 ps at 200 ps), and the pump's charge needs fine steps at every
switching edge anyway.

What is left of the characterisation lies in sections of the model script that this bench shares
with the model bench: the detector ramp (about 60 s at tt), the PFD run with its late-flag lags
(40 s) and the pump's DC sweep (23 s).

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
