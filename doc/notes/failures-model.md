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
