# Logic failures

## Logic domain unknown with reset low from time zero
A first Icarus bench held `rst_n` at 0 from time zero, and every logic-domain flip-flop stayed
X through reset and after it. The ÷2 flip-flop is held in reset, so the logic clock never
toggles, and a reset that is already low at time zero gives no falling edge to the
`negedge rst_n` branch. Silicon resets on the level, so this is a simulation effect only. The
benches now start `rst_n` high or unknown and drop it a few nanoseconds later, and the design
note says so for the Verilator bench.

## Scope cells left after flattening
The first `rtl-synth` run failed its unmapped-cell check on fifteen `$scopeinfo` cells. read_slang
with the hierarchy kept, then `synth -flatten`, leaves one per flattened instance as a record of
the hierarchy. They carry no logic, and the target deletes them before the check.

## Isolation cells from abc
Mapped against the whole typical Liberty, abc took `lpflow_inputiso1p` and `lpflow_isobufsrc`
cells for plain gates. These belong to the kit's power-gating set. The target now passes
`-dont_use` for the `lpflow` and probe cells to both dfflibmap and abc.

## Stale trim result after a restart
A restart write that reached the sequencer in the cycle in which the trim tripped sent the
sequencer to SEARCH while the new ramp had just begun from code 0, so the search would have run
on a rising amplitude. The trim's result was registered before it saw its new start pulse, and
the sequencer took it for the new ramp's. A scratch bench that forced the restart into that
cycle showed it. The sequencer now ignores a trim result in the cycle that its own start pulse
is high, and the same bench then stayed in COARSE_TRIM.

## Sequence counted at the coarse trim (not landed)

With the loop model's frequency following the applied trim (the model table then holds frequency
against trim at the 4.0 GHz code from the model bench's own runs) and this oscillator's tables
(model bench runs of 2026-12-23 at tt, ss_hot and ff_cold, schematic), the present sequence, which
counts the search and the fine step at the coarse trim of code 32 and trims again afterwards,
loses dual-core mode at ss_hot: the model bench there ended with the sequencer in ERROR and both
relocks not met in 300 µs, while tt and ff_cold locked (cold lock 43.6 and 51.6 µs). Cause: the
oscillator moves -1.8 to -8.9 MHz per trim code (osc bench), so the counts are taken at another
frequency than the loop runs at (Design review, R4-2).

A repair was built on a branch and not landed: the final trim before the fine step, each search
and fine window starting from the last ramp result and stepping the tail down while `amp_hi` is
set, a coarse trim that ends at 31 without failing the mode when code 32 cannot trip, and a fine
step that counts up to three codes in one direction and keeps the smallest error (1195 cells).
On the three corner tables every cold lock and relock was met in the model (61.8 / 43.6 / 58.5 µs
at tt, 76.9 / 64.1 / 74.8 µs at ss_hot, 57.3 / 51.5 / 46.9 µs at ff_cold, dual-core at every
corner), but the logic bench still failed 2 of 550 checks: `search_trip_single_ff_cold` keeps a
code 12.9 MHz fast that reads +1, inside FINE_TOL, and `dr2_bit2_below` keeps code 20, 15.6 MHz
slow at its own ramp result, because the three counts are taken at the searched code's final
trim. With the logic bench row failing, the planted fault on that row could not be caught, so
the repair waits for these two. FINE_TOL 0 after reset, tried on a copy of the branch, made the fine
step move on from every code that read -1 or +1 and failed six of the bench's fine-step checks,
so it was not kept.
