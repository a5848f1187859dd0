# Loop model failures

## fb edges handled late

The first phase step showed fb exactly on the reference for 3 µs and a zero crossing at 3.1 µs,
where the loop's own values give about 0.2 µs. An oscillator edge schedules its fb edge 100 ps
later, but the interval went on to the next event already queued, so the fb edge was handled at
the following ref edge and every dn pulse lasted a whole nanosecond. Fix: an interval ends at each
oscillator edge and the queue is read again. The overshoot went from 2.5% to 13.5% and the zero
crossing to 0.17 µs.

## Phase integral over long intervals

Gauss-Legendre over one 40 ns piece was 9e-9 cycles off the closed form, because the piece spans
2.5 time constants of the filter. Intervals in the loop are at most 4 ns, but a table with a slower
reference or a faster filter would lengthen them. Fix: each piece is split so it spans at most half
the fastest time constant. The error is now under 1e-9 cycles at 40 ns.

## Hang when two models were destroyed

A program holding two Verilated models hung in the destructor of the older one. Verilator erases a
model's scopes through the thread's current context, which was the newer model's, already gone.
Fix: `LogicPort` selects its own context before destroying its model. A test keeps two models
alive and destroys them newest first.

## Test table that still locked

The first table meant to leave no code at 4.0 GHz had the reference code at 4.55 GHz, and the
single-core calibration still locked at code 60, because the bank spans about 700 MHz below the
reference code. The test table now puts the reference code at 5.05 GHz, above `div_max_hz`, and
the sequence ends in ERROR in both modes.

## The pump's DC sweep ended short of the supply

With the current servo of the repaired pump, the model bench stopped at ff_cold (`signoff sim
signoff/aboc.toml model --corner ff_cold`, schematic) with "no compliance end in the sweep": the
sweep of `model_pump_dc.sp` went from 0 to VDD in 0.1 V steps, so its last point was 1.8 V, where
the up current still held 62.6 uA of its 93 uA at isel 00. Fix: 20 steps from 0 to VDD with the
stop half a step above it, so the last point lies on the supply (the up current reads 0 there)
and the compliance end is found between the last two points.

## Bench CPU above 380 s a corner

The CI run of commit 12a1244 read 834, 834 and 979 s for the model bench at tt, ss_hot and
ff_cold, and we hold it to 380 s. Three attempts, each a `signoff sim signoff/aboc.toml model
--samples 0` run on the schematic:

1. The loads deck ran its 200 us pseudo-transient operating point four times, once for each
   analysis, although only the lock circuit needs it. The lock circuit now has its own deck and
   the filter and the parked pump another with a plain operating point. The pump's DC sweep went
   to gmin stepping at every point after a failed Newton pass, so it starts there, with KLU. The
   clock pushing windows moved from 24 to 16 ns, where the four runs at all three corners still
   agree within 0.06 ps (0.2 ps allowed). Result at tt: 636 s.
2. The detector ramp stops where the peak is back at 0.70 of VDD, and the PFD's fb lags stop at
   1.1 ns, each running in full only when its reading is not there. The figures are bit for bit
   those of the full runs. Result at tt: 604 s, run beside the loop bench.
3. Runs whose nearest preset lies two trims or eight codes away got a first pass twice as long
   (13.2 to 26.4 cycles dual-core, 12 to 24 single-core), in the trim searches and bit runs. At tt
   the oscillator's ngspice time fell from 334 to 308 s and the run read 567.5 s with the table
   only. Codes and trims stayed, but the dual-core swing at trim 24 moved by 10 mV and the bit
   weights and pushing rows by up to 2%, beyond the settling tolerance, so it was not committed.

What is left is the oscillator part, 334 s of ngspice at tt, and it lives in the oscillator's
shared code. The limit stays open at 604.2 s (tt), 574.0 s (ss_hot) and 707.1 s (ff_cold). The
pushing runs from the kick and the transfer runs are its largest pieces (see below).

## Pushing runs started from the settled run

We started the ±50 mV path runs from the preset of the settled run at the final trim instead of
the kick, to skip the 6 ns start (tt, dual-core, code 21, trim 9). The tail-path runs then needed
four passes, to 26 ns, and read 4.01276 and 4.01619 GHz, where the runs from the kick read 4.01597
and 4.01718 GHz and the settled run without a step reads 4.01466 GHz. The static tail pushing
would go from -11.5 to -34 MHz/V. The runs from the kick pass the settling rule while they still
drift about 2 MHz above the settled frequency, so up and down share most of the error and only
part of it cancels in their difference. The bench keeps the kick starts, because the task was to
cut time with the figures unchanged. The pushing figures need a longer look in the oscillator's
own work.

## Bench CPU toward 200 s a corner

The filter fault now reruns this bench at three corners, so we set out to bring it to about
200 s a corner. It did not get there. The runs are `signoff sim signoff/aboc.toml model --corner
C --samples 0` on the schematic, each beside other ngspice jobs on a busy 8-core machine, where
the same deck read up to a third more or less CPU from one run to the next (the divider deck,
unchanged, read 52.7 s and 38.6 s). We therefore compare the decks we changed by ngspice's
iteration and timepoint counts (`rusage all` on copies of the decks, run side by side).

| CPU (s) | tt before (f3dbf9d) | tt after (c22a66e) | ss_hot after | ff_cold after |
|---|---|---|---|---|
| detector | 51.5 | 45.8 | 46.9 | 37.3 |
| oscillator, dual-core | 226.6 | 268.7 | 288.2 | 255.0 |
| oscillator, single-core | 197.8 | 164.6 | 179.3 | 212.4 |
| pump DC sweep | 41.5 | 37.0 | 18.2 | 50.2 |
| loads | 17.2 | 5.1 | 5.4 | 5.7 |
| pump charge, PFD reset and late flag | 102.7 (32.3 and 70.4) | 37.7 | 31.4 | 34.9 |
| divider chain | 52.7 | 34.0 | 33.4 | 40.5 |
| rail | 51.1 | 26.3 | 27.5 | 30.9 |
| clock pushing | 128.9 | 72.9 | 74.2 | 100.4 |
| loop model | 1.3 | 1.0 | 1.1 | 1.2 |
| bench | 871.4 | 693.1 | 705.7 | 768.5 |

The oscillator runs are the same at tt before and after, and so are the pump sweep, the divider
and the clock pushing; their moves are the machine's.

| deck | iterations before | after | timepoints before | after |
|---|---|---|---|---|
| detector ramp | 185428 | 155697 | 62681 | 52639 |
| pump charge and PFD (two runs, now one) | 12374 + 25377 | 20229 | 3291 + 6164 | 5234 |
| vctrl load operating point | 4473 | 1473 | | |
| clock path at 4.6 GHz | 29971 | 23635 | 9348 | 7328 |
| rail with settle low (each load) | 24332 | 16332 | 12032 | 8032 |

Applied to the stages of the run before, these counts take about 9% off the bench at tt; the
CI run's 531 s at tt would read about 485 s. What changed:

- The detector run ends on an ngspice stop condition where amp_hi falls after the turn, so the
  second run to the end of the ramp is gone too. The trip reads the same to the last digit.
- The PFD's late lags follow the seven equal-phase cycles of the pump charge run, from a second
  source in series with fb's clock. The pulse source now stops after seven pulses, so the first
  63 ns are those of the former run and the charge reads the same. The reset pulse is taken
  from the same cycles, less half the pins' skew. The run stops where late rises, and the cycle
  that set it is the one its last point lies in.
- The vctrl load's pseudo-transient operating point runs 50 us instead of 200 us. cvctrl_f from
  20, 50 and 200 us agrees within 2e-5.
- The clock path's current at 4.6 GHz is read over two tap periods from 4 ns instead of 12.8 ns.
  Its mean from 4 ns is within 0.05% of the later one.
- The rail runs with settle low end at 400 us and take the final rail from 350 us. The rail then
  creeps about 0.2 mV a 100 us, against a 15 mV band.

Every oscillator row, code and trim is bit for bit what it was, and so are the detector trip and
the four pushing rows of the clock path. These rows moved:

| row | corner | before | after | why |
|---|---|---|---|---|
| `pfd_reset_s` | tt | 254.3 ps | 250.2 ps | ref and fb now pass the loop's own drivers (inv_2 and inv_4 on ref, the level shifter on fb) instead of one kit inv_1 each |
| `late_s` | tt | 1.204 ns | 1.112 ns | the same drive sets late at a lag of 0.9 ns where the former set it at 1.0 ns; the lag steps are 0.1 ns |
| `late_s` | ss_hot / ff_cold | 1.11 / 0.84 ns | 1.123 / 0.842 ns | the same, within the lag step |
| `pump_q_zero_c` | tt | 5.6412e-16 C | 5.6400e-16 C | the reset pulse it subtracts the mismatch over |
| `cvctrl_f` | tt / ss_hot / ff_cold | 1.167900 / 1.01549 / 1.34253 pF | 1.167884 / 1.015462 / 1.342426 pF | shorter operating point |
| `rail_slow_settle_s` | tt | 167.565 us | 167.390 us | final rail from 350 us, and the heavier load 0.004% lower |
| `rail_gain` | tt | | sixth digit from 958 kHz up | the heavier load |

The loop model's figures at the three corners agree with the README's to their printed
resolution. The phase margins moved by 0.0002 degrees with cvctrl_f; at ss_hot the single-core
margin now reads 60.9502 degrees against 60.9498 with the former cvctrl_f, which rounds to 61.0
where the README prints 60.9. The loop bench runs the same detector, pump, load and PFD code, so
its step table moves in the same rows; we have not run it.

Attempts that did not work:

1. KLU in the decks that had none gave the same iteration counts and CPU within the noise
   (divider 43.7 against 42.7 s, clock path at 4.6 GHz 21.1 against 20.9 s, clock pushing 23.4
   against 22.7 s, pump charge 29.7 against 31.0 s). Device evaluation takes 70 to 75% of each
   run, and KLU only speeds the factor and solve.
2. Clock pushing windows from 12 ns (44 ns runs) agreed within 0.04 ps at tt, but at ss_hot the
   clk_lo run's pin edge read -0.564 then -0.784 ps, 0.22 ps apart, and the bench stopped. The
   windows start at 16 ns again.
3. Clock pushing at a 10 ps step took about a third less CPU at tt. The slopes moved by 0.15 to 0.3% (fb per
   volt of vdd from -5.79 to -6.55 ps/V), and fb's two windows came within 0.127 ps of each
   other against 0.015 ps at 5 ps, too near the 0.2 ps rule for the other corners.
4. A trim search that moves from trim 10 straight to the trim where the swing meets the trip at
   19 mV a step, without the run four codes away, and without the run at trim 12 (the oscillator
   part alone at tt, 64 ngspice passes against 71). The dual-core rows stayed, but the single-core runs
   started from other presets: bit 0's weight moved by 6%, the tuning by 0.04 to 0.05 MHz,
   the single-core relock from 50.888 to 50.472 us, the dual-core relock from 49.536 to 49.792 us
   and the single-core tone from 37.65 to 37.16 ps. Without trim 12 the run at trim 24 started
   from trim 10 and needed a second pass, so dropping it saved nothing.
5. The pump's DC sweep falls back on gmin stepping at every point, also for 0.1 mV steps, with
   gshunt at 1e-12 or 1e-9, without noopiter (37678 iterations against 29194) and with itl2 at
   400 (75066). The source and sink copies run apart took 25560 and 22480 iterations against
   29194 together. A sweep on fewer points would save 4 of 21, because the pins lie up to
   0.125 V from the swept source at isel 11 and the park and lock brackets move with them.
6. A divider ramp twice as steep read 5.1975 GHz at ss_hot against 5.2197 GHz. With the warm-up
   cut to 8 ns as well, clk62m5 gave fewer than the three edges its count needs, which stops the
   bench at a corner where nothing miscounts.
7. fb's whole waveform from one PWL source moved the pump's charge: its last two cycles read
   3.345e-7 and 3.740e-7 A against 3.736e-7 and 3.669e-7 A and failed the 5% rule. The pulse
   source with a count keeps the former time steps.
8. Keeping only the written vectors in the oscillator decks gave the same waveforms and CPU within
   the noise on 3 to 6 ns runs.

What is left is the oscillator part, 391 of 695 s at tt in the run of commit 604d5af (378 s of
ngspice in 71 passes): 132 s in the 16 kick-started pushing runs and the two transfer runs, 92 s
in the second and third passes of runs that did not settle on their first, and the rest in first
passes. Each run starts
from the presets the runs before it left, so any change in which runs are made moves the
readings within the settling rule (attempt 4), and the model's relocks and tone move with them
by more than their printed resolution. Those runs are the shared oscillator code's: a rerun of
an unsettled run that goes on for one more first-pass length instead of twice the last, and
pushing runs started from settled runs, would cut most of that, and both move the pushing and
tuning rows (Pushing runs started from the settled run). The clock pushing's four 48 ns runs, the
divider ramp and the pump's DC sweep are the largest of the bench's own stages, each held by
its settling or counting rule as above.

9. The oscillator runs with the shared library's resumed passes (`OSC_RESUME=1`): a run that has
   not settled goes on by a five-cycle window instead of starting again for twice its length.
   Two model benches at tt on the merged benches of commit abec309, started in the same minute,
   read 868 s and 776 s (oscillator 538 s against 424 s). The resumed runs settle on another
   trajectory: dual-core bit 0's weight moved by 5%, the LSB from 17.89 to 17.04 MHz, the
   dual-core pushing at 50 MHz from -108.4 to -124.0 MHz/V, the dual-core tone from 36.4 to
   38.7 ps and the cold lock from 51.9 to 52.4 us. Not used.

## Swing at code 32 taken as f^2

The model scaled the swing at a code away from the reference code by (f/f_ref)^2, the law of the
coil's fixed series loss. At ss_hot the model bench read 1.249 V at code 32 and trim 14 on
transistors, where the trim curve at the reference code and f^2 gave 1.14 V. With the mode
switches' gate-line capacitors the dual-core frequency fell by a few MHz and the reference code
at ss_hot moved from 15 to 14; the model's swing at code 32 then stayed under the trip up to
trim 31, the coarse trim gave up dual-core mode at once, and the cold lock ended in the fallback
with no dual-core calibration for the bandwidth, margin, tone and relock rows (model bench at
ss_hot on commit 4ffc220). The transistor oscillator trips there at trim 15. The bench now reads
the exponent between code 32 and the reference code at the search trim, and the model applies
it: 0.94 in dual-core mode at ss_hot (the CI run of commit 65b7509), with which the same table
locks dual-core at code 15 and trim 8.

## CI past its 120 minutes

The CI run of commit 040ecfe did not end within CI's 120 minutes: the sign-off's spec check
ended, and the run was cut off in the faults check. Two things made the run long, and both show
in the folders' birth times of the later runs on an 8-core machine of the same kind.

- The sign-off runs the spec check's benches eight at a time, in the order their figures first
  appear in the specification's rows: osc, model, pump with its ten samples, loop, logic, bias,
  rail, peak and clkpath. The loop benches, the longest chain after the oscillator, therefore
  start only when the pump's samples have left a slot free.
- The faults check reruns the model bench at the three corners for the filter fault, two at a
  time (tt and ss_hot, then ff_cold), beside the rail and logic faults. With the model bench in
  order, 1851 to 2194 s of wall time a corner in the partial CI run of commit 040ecfe, that alone
  is about 70 minutes.

The benches now run their independent parts side by side in lanes (benches/common.sh): the osc
bench its two modes and, within each mode after the detector, the supply paths, the tone check
and the tuning; the model bench its two oscillator modes beside the pump, loads, divider, rail
and clock pushing; the loop bench its detector, first code search and pump runs. Every figure
is the same to the last digit (osc at ff_cold, model at ff_cold, the loop's step table at
ff_cold, each against the CI runs of commits 65b7509 and 660ee02).

| CI run | spec check (min) | faults check (min) | whole run (min) | core-minutes |
|---|---|---|---|---|
| commit 660ee02, lanes in the osc modes and the model bench | 93 | 34 | 127.8 | 725 |
| commit c1d3891, lanes within the osc modes and in the loop form too | 88.5 | 23.1 | 113.6 | 700 |

The run of commit 660ee02 is an upper bound: two bench runs of ours (osc and loop at ff_cold)
ran beside it from its 74th minute, and the next CI run from its 112th, whose first 16 minutes
it shared in turn. In it the model bench's
fault reruns took 791, 919 and 1272 s of wall time against 1827 to 2120 s for the same bench in
the spec check, where up to 24 ngspice jobs shared the eight cores.

What is left is the CPU itself: the benches took 37090 s of CPU in the run of commit 660ee02
(618 core-minutes), so eight cores need at least 77 minutes for the spec check, and more
ngspice jobs than cores cost each job 10 to 20% more CPU than in the run of commit 040ecfe. The
model bench's dual-core lane (its code and trim searches, bit weights, tuning and supply paths)
is the longest part of each fault rerun; its supply-path runs could take a lane of their own as
in the osc bench. The ci_time row in signoff/pending holds the figures.
