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
