# Failures met in the measurement work

## `pi` undefined in a .param expression

The first LC tank deck stopped with `Undefined parameter [pi]` on the capacitance expression, because `pi` is not known in `.param` with `ngbehavior=hsa`. We write the constant out as a number in the deck.

## Fixed-step check tripped on the last step

The first fixed-step check in the warping test found one step in each run that differed from the set step. ngspice shortens the last step to land exactly on the stop time. We now check and measure between 5 ns and 99 ns, which also leaves out the start-up steps that ngspice ramps up from a small first step.

## Divider limit read from the input phase

The first divider check of the model bench counted input cycles between fb edges from the
drive's phase. Each count then also carries the chain's delay times the rise in frequency over
the period, and that term grew towards the limit: at ss_hot a count of 32.51 read as a miscount
at 4.99 GHz, where the clock-path bench's 5.0 GHz run divides correctly. The bench now counts edges, stage by
stage (two input edges between output edges), which no delay enters, and reads 5.15 GHz there.
