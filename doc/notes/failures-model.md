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
