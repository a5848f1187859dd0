# Loop bench

The `loop` bench is the model bench's script run as `benches/model.sh loop`. It characterises only
what the loop's runs and the comparison with the model need, closes the loop on transistors at
one corner, and runs the event-driven model's phase step from the table it measured itself.

## Characterisation

- The detector's trip, as in the model bench.
- The preset as the logic calibrates: the bank code nearest 4.0 GHz at vctrl = VDD/2 with a
  middle trim, the trim ramp at that code up to the last code under the detector's trip, and
  the code again at that trim.
- The dual-core tuning at that code and trim at vctrl 0.4, 0.65, VDD/2, 1.15 and 1.4 V. vctrl
  for 4.0 GHz and Kvco come from it by linear interpolation.
- The pump currents, the filter, the vctrl load and the PFD, with the model bench's decks.

These form the phase-step table (`step_table.txt`, the keys the model's phase step needs). The
single-core tuning, the bank bits, the pushing, the divider, the rail and the delays are left
out, so the loop bench spends about a minute on its characterisation where the model bench
spends about seven.

## Runs

- The settling run keeps the bias, the clock rail, the PFD, the pump, the filter and the fb
  level shifter on transistors, and stands in a behavioural oscillator and divide-by-32
  (`benches/standin/vco_div.spice`, never part of the product netlist) with the Kvco of the
  tuning at the preset and its measured vctrl load. It runs at 4.0 GHz at the vctrl the
  transistor pre-runs found, so the pump works where it works in the transistor run. It starts
  with fb 1 ns ahead of ref and runs 2.2 µs. It gives `lock_pp_ps`, the static error at which
  the loop locks (`lock_static_ps`) and the transistor side of the comparison.
- The transistor run is the whole loop of `top/aboc.spice`, started 5 ps ahead of the settling
  run's lock position and within 1 MHz of 4.0 GHz, for 11.5 reference cycles. It gives
  `count_err` over the last ten cycles and `cycle_count_err` for the worst single cycle,
  `transistor_pp_ps`, `correction_ok` and `power_mw`, the mean supply power over the last ten
  cycles with the output buffer driving 300 fF behind an estimated 150 µm of met3.
- `make loop-whole` runs the settling run itself on transistors at tt (`LOOP_FORM=whole`, through `benches/loop_whole.toml` for its longer time-out).

Every run starts as the logic starts the loop: the pump parked and off, then park released and
the pump enabled together one reference cycle before the release of vctrl.

## Start state

The whole loop has no operating point that ngspice can solve (see the loop failure notes), so
each transistor run starts with `.ic` on every node and `uic`. The state is put together from:

- the oscillator with its bias, CML divider and detector at the preset code, trim and vctrl,
  solved with gmin stepping as in the oscillator bench (`benches/loop_vco_op.sp`);
- the tanks and the nodes coupled to them (varactor slices, ladder, tail, bank) at the levels
  they hold while the oscillator runs, from the last windows of the preset search's settled run
  nearest the preset vctrl, with a 50 mV in-phase kick on both tanks;
- the loop core (bias, clock rail, PFD, pump and filter) with vctrl held at the preset through
  the preset gate and the clock path's mean current on the rail (`benches/loop_start_op.sp`);
- the whole loop's `optran` state for everything else (logic cells and the clock path).

A pre-run identical to the run up to its first reference edge reads the oscillator's frequency
from 14 to 40 ns and the rail's drift from 18 to 38 ns. vctrl is preset again and the rail's
load current is taken from the pre-run's regulator (its current less what charges both
decouplings) until the pre-run is within 1 MHz of 4.0 GHz and the rail moves by under 5 mV.
The first new preset shifts the oscillator bench's curve by the offset read, later ones take
the secant through the last two pre-runs. The run stops if the rail is not within 5% of
0.85·VDD at 20 ns. The reference's delay is set for the first edge after the release, with the
fb period the pre-run shows, so the run starts where it is meant to.

## Correction

The transistor run starts with fb 5 ps ahead of the position at which the settling run locks.
`correction_fc` is the pump's net charge over the first two reference cycles after the release,
read at its switch channels, and `correction_ok` is 1 when it lowers vctrl. Over two cycles a
1 MHz frequency error moves the phase by at most 4 ps, so the sign follows the phase error.

## Preset gate

The bench's transmission gate holds vctrl until the release. It is not balanced, and its charge
is accounted for instead: a run with the pump off reads vctrl before and 200 ns after the gate
opens, and `preset_charge_fc` is that step times C1 + C2 + the oscillator's load.

## Model against transistors

`aboc_model --step` runs the model's phase step from the bench's own table at the preset code
and trim, isel 10. `aboc_meas agree` pairs its ref edges in order with those of the settling run
from the release, and prints

    model_err_pct = 100 · rms(e_model − e_transistor) / rms(e_transistor)

over the 275 edges, with the overshoot and the first crossing of the static error of both
series. The static error of each is the mean of its last ten edges.

## Figures

From the whole CI run of 2026-12-22 (commit ee7d1a9, schematic). The settling run's overshoot
and first zero crossing come within 4% and 13% of the model's from the bench's own table at
every corner, and `model_err_pct` reads 9.1, 8.9 and 10.0% at tt, ss_hot and ff_cold. The
count is exact in every cycle at every corner. The correction sign is right at tt and ff_cold
and wrong at ss_hot (loop failure notes). `make loop` on a clean clone of the same commit ended
with exit status 0 and printed every tt figure. `make loop-whole` stopped once at the bench's
60-minute time-out (loop failure notes); its second run, through `benches/loop_whole.toml`, was
still in its 2.2 µs transistor run when these notes were written, so no whole-loop figure is
recorded yet.
