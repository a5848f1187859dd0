# Loop failures

## Both cores on half their bias

`top/aboc.spice` hangs both cores' bias diodes on `ib_vco`, which gave 20 uA, so each core got
10 uA. The tails ran at half current, the oscillator sat 190 MHz above its preset and the CML
swing was too small for the converter, so the TSPC chain never toggled and fb stayed high.
Fix: `ib_vco` carries two 20 uA outputs.

## PFD paired the wrong edges

With the reference running from the start, an fb edge came first and the PFD took every fb
edge as leading the next ref edge by 7 ns. The loop pushed vctrl the wrong way until it slipped
a cycle, and only then locked. Fix: the reference stays low until its first edge, which comes
a set time after an fb edge, so the first ref edge clears the pending dn and the pairing is the
intended one.

## Pump kicked the wrong way on large errors

While dn was held on during the start-up, the pump's five-transistor buffer could not hold the
dummy node, and the source and sink nodes shared their charge with vctrl when a switch closed.
The settling run overshot from -1 ns to +4.2 ns. Fix: the dummy buffer runs at ten times the
tail current and the steering switches are driven make-before-break (pump notes). The
overshoot fell to about +0.6 ns.

## Phase error lost its partner edge

The measurement paired each ref edge with the nearest fb edge, which fails once the transient
error passes half a reference period. Fix: `aboc_meas phase` pairs the first edge by nearness
and every later one in order, as the PFD counts them.

## No operating point for the whole loop

Newton, gmin and source stepping fail on the whole deck, with the kit varactor's model
overflowing a cosh on the way. The default transient start-up of ngspice (100 ns steps for
10 us) worked at tt but not at ss_hot or ff_cold. Fix: the bench goes straight to the transient
start-up and tries three step and length settings in turn. `.ic` is ignored there, so vctrl is
held by the bench's transmission gate and the oscillator starts from the imbalance of its loads.

## Transistor run started off frequency

The transistor run started 8 MHz above 4.0 GHz, because the whole loop loads and biases the
oscillator differently from the oscillator bench. Ten cycles were not enough to pull it in, and
the count over them was 321. Fix: vctrl is preset again from the pre-run's own frequency.

## Clock rail not settled at the operating point

The transient start-up lasts 10 us, shorter than the rail's reference filter, so `vddclk`
started low when `settle` was low. Fix: the bench holds `settle` high for the first 10 ns, as
the reset does.

## Pre-run finds no start at ss_hot and ff_cold

Since the bench runs its transistor pre-runs before the settling run, the whole CI run of
2026-12-22 stopped in them at two corners (schematic). At ss_hot the first start converged on
its second step setting and read 4.010 GHz, but the second start, with vctrl preset again to
0.735 V, stopped at "timestep too small" at its first time point. At ff_cold the first start that
converged (the third setting) read 4.198 GHz, and the preset taken from it by the park Kvco fell
outside the rails (-0.69 V), so the second run had no edges. Cause, as far as read: the transient
start-up leaves the whole loop in a different operating point from the oscillator bench, and a
single-Kvco extrapolation from 200 MHz off is not a preset. Fix, not made yet: the start from a
supply ramp or from converged block operating points, with vctrl preset only inside the tuning
curve, comes with the pump start repair (R3-5, R3-9, R3-15); the rows stay in the open-items list.

## Start of the whole loop at ss_hot and ff_cold

The start was tried four ways before one held at every corner (schematic, runs of the loop bench
outside the whole CI run, on the repaired pump).

1. `optran` for every start, three step and length settings in turn (the earlier bench). At
   ff_cold only the shortest (1 ns steps for 200 ns) converged, and the oscillator then ran at
   4.198 GHz where the oscillator bench reads 3.998 GHz at the same code, trim and vctrl.
2. `.nodeset` of every node from the first converged `optran` operating point, then a plain
   operating point. Newton, gmin and source stepping all failed again, with the kit varactor's
   cosh overflowing, at tt as well, because the `optran` state is not a DC solution.
3. `optran` with the supplies ramped (100 or 200 ns), or run for 0.6 to 2 us. The transient
   operating point stopped at "timestep too small" at ff_cold in every case.
4. `.ic` of every node with `uic`, from the 200 ns `optran` state with the clock rail's
   regulator replaced by its own operating point. The rail was up, but the oscillator still ran
   60 to 160 MHz high with its amplitude growing over 48 ns. Reading the nodes showed why: 200 ns
   of `optran` leave the slow nodes unsettled, the pump's mirror gate at 0.09 V against
   0.73 V, the bias core off its point and the cores' tail DAC gates at 1.23 V against 1.16 V.
   The same unsettled state is what made attempt 1 read 4.198 GHz.

Fix: the start state is built from block operating points. The oscillator with its bias,
divider and detector is solved at the preset code, trim and vctrl with gmin stepping, as in the
oscillator bench, and the loop core (bias, rail, PFD, pump, filter) with vctrl held at the
preset and the clock path's mean current on the rail. Their nodes replace the whole loop's
`optran` state, the tanks get a 50 mV in-phase kick, and every run starts with `.ic` and
`uic`. With it the ff_cold oscillator starts at 4.011 GHz with its settled amplitude (1.416 V)
at the first nanoseconds. The rail's load current is read from the regulator of each pre-run
and carried to the next, because the clock path has no operating point without its clock.

## Clock rail drifting in the runs

With the regulator's operating point taken at a guessed load (4.5 mA, the static part of the
rail bench's load), vddclk rose by 20 to 25 mV over each 48 ns pre-run and by about 0.2 V over
a transistor run, because the clock path draws far less (about 0.4 mA at tt). The fb delay
follows vddclk at about −1.3 ns/V, so the run's phase error drifted by tens of picoseconds
(`transistor_pp_ps` 58 to 65 ps at the three corners) and its first error missed the intended
start by up to 20 ps. Cause: the rail has 300 pF on it and 900 pF behind 63 ohm, so the
regulator's current minus the load only shows as a slow drift. Fix: the load current is taken
from each pre-run as the regulator's current less what charges both decouplings, and the
pre-runs repeat until the rail moves by under 5 mV from 18 to 38 ns.

## Pulse sources ending runs

Runs whose single steps (settle, acquire, release) came from `pulse` sources with a one-second
width and two-second period stopped at "timestep too small" on the source's branch: the preset
gate's run at its stop time (220 and 230 ns) and a settling run with a 20 ps step limit at
133 ns, where no source changes. Fix: single steps are `pwl` sources.

## Whole settling run stopped by the bench time-out

The first `make loop-whole` on the repaired pump (schematic, tt, 2026-12-22) reached its
transistor run after three pre-runs (within 0.13 MHz of 4.0 GHz, rail drift 0.16 mV) and was
then stopped by signoff at the loop bench's 60-minute time-out, before the 2.2 µs run had
ended, so it gave no figure. Fix: `make loop-whole` runs through `benches/loop_whole.toml`,
which includes the sign-off configuration and triples every time-out; it is kept out of
`signoff/`, so the sign-off run never takes it.

## Start position of the transistor run at ss_hot

The transistor run starts 5 ps ahead of the static error at which the settling run locks. At
ss_hot, with the stand-in running at the whole loop's vctrl, the settling run locks at −16.3 ps
and the run starts at −21.0 ps, yet the pump's net charge over the first two cycles is +5.5 fC
(schematic, loop bench outside CI). That charge puts the whole loop's own lock position about
12 ps further from ref than the settling run's, about −33 ps. The two runs share the PFD, the
pump, the filter and the fb level shifter, and differ in the oscillator, the dividers and the fb
edge the shifter receives. Attempts: the lock position taken at the oscillator bench's vctrl
(the first runs: correct sign at −39 ps, where the rail drift moved the start 17 ps), then at
the whole loop's vctrl with the rail settled and the start aligned on the edge after release
(−21.9 ps: +4.3 fC; −21.0 ps: +5.5 fC). tt and ff_cold give the right sign. Fix: the run now
starts 20 ps ahead of the model's lock position, the whole loop's own lock position is read from
the run's ten cycles, and the start must lead the settling run's by more than the two differ.
At ss_hot they differ by 1.3 ps, the run starts 18.3 ps ahead and the charge is −7.2 fC (commit bd082bb,
schematic).

## Static phase error over the lock rule

Once the model carries the pump's charge at equal phase, measured with ref and fb driven as in
the loop (3.3, 3.9 and 1.9 fC at tt, ss_hot and ff_cold, model bench in the whole CI run), its
static phase error is about −16, −17 and −10 ps, and the transistor settling runs lock at −21.4,
−16.3 and −8.4 ps (schematic). The lock rule asks for an error under 10 ps, so cold lock and both
relocks now print the run length at every corner. One try at the cause: a buf_2 in front of each
PFD flip-flop clock, so both see restored edges, raised the charge at tt from 3.2 to 4.3 fC
(hand run of the model bench's deck, schematic), so the input edge shapes are not the cause.
Not fixed; the rows are open in `signoff/pending`.

## Settling run's static error set by its time step

An event-driven stand-in (XSPICE d_osc into a dac_bridge) read the settling run's lock position
at −7.2 ps with a 1 ns step limit, −10.6 ps with trtol 1 at the same limit and −17.7 ps with a
40 ps limit (schematic, tt, side runs of the settling deck). The model bench's deck for the pump's charge at equal phase shows why. Run at
tt with its own fb edge (30 ps) and only the step limit changed, it gives (schematic, hand runs):

| step limit | charge at equal phase | static error at 200 µA |
|---|---|---|
| 40 ps | 4.23 fC | −21.1 ps |
| 20 ps (the deck's own) | 3.28 fC | −16.4 ps |
| 10 ps | 2.77 fC | −13.8 ps |
| 5 ps | 2.75 fC | −13.7 ps |

The net charge is what is left of two pulses of about 50 fC, and trap at 40 ps over the pump's
switching edges misses about 1.5 fC of it. The transistor run, at 5 ps, is converged. A tighter
reltol (1e-4) or chgtol (1e-16) at a 40 ps limit also converges the charge, but costs 2.4 to 2.6
times as much CPU, so the settling run stays at 40 ps and reads its lock position about 7 ps
more negative than a converged run would at tt. The gap between the two runs' lock positions
carries this, and the start rule covers it. Not fixed.

## Phase-domain stand-in stepped over its edges

The first phase-domain stand-in (the phase integrated from Kvco, fb a tanh of its sine) ran with
a 1 ns step limit and gave fb periods from 7.81 to 8.20 ns with vctrl held, and a settling run
that never locked (lock_pp_ps 478). The time step went straight across each edge (0.69 ns from
0.02 to 1.64 V), because a voltage jump is always within trap's error estimate at the default
tolerances, even with 1 pF on the edge node. Tried: XSPICE d_osc into a dac_bridge (exact edges, but
83 000 steps, because ngspice drops trtol to 1 with XSPICE devices, and 27 000 with xtrtol 7,
whose lock position is off as above), and XSPICE square (stopped at "timestep too small" once
vctrl moved).
Fix: the stand-in is phase-domain with a 1 pF guard on its edge node and the run keeps the
40 ps step limit, so its cost does not fall (the loop core sets it), but the edge is fitted to
the whole loop's own.

## fb edge shape moves the lock position

The same deck with fb edges of 125 ps instead of 30 ps reads the static error at −19.6 ps
instead of −13.7 ps (5 ps step, tt, schematic, hand runs), because the PFD's flip-flops take the
shifter's slower edge later. The whole loop's clk125m edge takes 86 ps from 20 to 80% of the
rail at tt, the old stand-in's 44 ps. Fix: the stand-in's edge is fitted to the 20 to 80% time
of the whole loop's own clk125m edge in the last pre-run (`fb_rise_ps`).

## KLU and the varactor's internal node

With KLU the transistor run stopped at its start: "the needed element doesn't exist in the
matrix" for the .ic of `cg_int1`, ngspice's own node inside each kit varactor's charge-defined
capacitor. Fix: the start state leaves those nodes out. With KLU a 5 ps step of the whole loop
takes about half the CPU time (20 s against 38 s for the same 6 ns, tt), with frequencies within
20 kHz of each other.

## Start of a run two periods on

The first run with 20 ns pre-runs stopped with "no alignment from the transistor pre-run",
because the pre-run holds one ref edge and `aboc_meas edges` needs two. With that fixed it
started at −15.5 ps where −35.4 ps was meant: the fb period carried two periods forward came
from a single fb interval, and the whole loop's fb edges alternate by about 10 ps from one cycle
to the next. Fix: edges are taken from crossing lists, and the period carried forward is 32
over the oscillator frequency of the pre-run's last window. At ss_hot the run then started at
+136.6 ps: the first fb edge from 4 ns on was the dividers' first edge (4.18 ns), which lies
190 ps off their later ones. Fix: the reference is aligned on the second fb edge of the run, and
the pre-run's own first ref edge comes 2 ns before its end, after it.

## Loop bench over its CPU budget

The bench is asked to take about 10 core-minutes a corner. At commit bd082bb it takes 904 s of
CPU at tt (`make loop`), 904 s at ss_hot and 1148 s at ff_cold, in a session on a shared machine
where the bench before the changes took 1654 s at tt. Attempts, each on the schematic:

1. KLU for every run, 20 ns pre-runs and the two runs side by side: 1654 s to 904 s at tt, with
   the settling run from 544 s to 303 s and the transistor run from 506 s to 270 s.
2. Phase-domain stand-in with a longer step limit, so the settling run need not resolve its
   stand-in (tt, side runs): 1 ns, 200 ps and 100 ps limits took 180 to 240 s against 330 s, but
   the steps crossed the fb edges (lock_pp_ps 478, 124 and 3.7 ps). Not used.
3. Device bypass (tt, side runs): the settling run took 274 s against 367 s, but its lock position
   moved by 2.4 ps and its last creep flattened, and the whole loop's frequency moved by
   0.46 MHz over 6 ns. Not used.
4. Looser abstol (1e-9) and vntol (1e-5) on the pump's equal-phase deck at a 40 ps limit (tt):
   7168 Newton iterations against 6967, the same charge. Nothing to gain.

5. Pre-runs started at 44 ns (loop bench, schematic, 2026-12-23). With the damped oscillator deck
   the bench took 988, 943 and 1099 s at tt, ss_hot and ff_cold, and at every corner the 20 ns
   and 32 ns pre-runs failed the 0.5 MHz window rule and the 44 ns one passed; each pre-run
   starts again from the start state, so the first two were spent. Starting at 44 ns gives the
   same pre-runs from the third on: at tt every figure came out the same and the bench took
   878 s (pre-runs 153 s against 254 s).
6. Stricter time-step control in the settling run (its deck from the tt run above, run alone in
   ngspice, 2026-12-23): `trtol=1` with 100 ps and 200 ps step limits took 489 s and 471 s
   against 319 s with the bench's 40 ps limit and the default `trtol`, so the limit is not what
   sets the step count there. Not used.

Up to here, what was left was the loop core's cost in the settling run at its 40 ps step limit,
the whole loop's at its 5 ps step, and the characterisation in the model script's shared
sections (about 215 s at tt), with a best figure of 878 s at tt.

7. No whole-loop pre-run, and the settling run only as long as its rule needs (2026-12-24). The
   pre-runs existed because the whole loop started about 15 MHz off and settled with a 10 ns
   time constant, and because the oscillator bench's curve put it 2.7 MHz off (sections Whole
   loop off the oscillator bench's frequency and Start transient of the whole loop below). With
   both fixed, the transistor run holds vctrl for 14 ns, is checked at a stop and goes on from
   there, so nothing is simulated twice, and the settling run ends at the first window pair
   that agrees from 1 µs on. At tt the whole loop went from 39,720 time points to 23,738 and the
   settling run from about 62,800 to 28,300, and the bench from 1931 s of CPU to 1039 s
   (`signoff sim signoff/aboc.toml loop --corner tt --samples 0`, schematic, the same machine;
   stages and the other corners in the loop notes, CPU time). ss_hot took 1093 s and ff_cold
   1220 s, each with one whole-loop run and no pre-run, and every row is met. The figures that
   moved are in the loop notes (Figures without pre-runs).

What is left at tt: the whole loop's run, 505 s for 117.6 ns at 21 ms a 5 ps point, the
characterisation, 251 s, of which 94 s is the preset's oscillator runs and the rest the model
bench's shared decks, and the settling run, 243 s at 8.5 ms a 40 ps point. That is 54% of the
CPU before, against the half asked; scaled by the 2.2 times between this machine and the
fastest whole CI run, about 480 s.

## A count window's bound on an oscillator edge

With the replica-servoed core the transistor run at ss_hot (`signoff sim signoff/aboc.toml loop
--corner ss_hot --samples 0`, schematic) read `count_err = 1` and `cycle_count_err = 1`. The
oscillator's edge nearest each reference edge lay 1 to 12 ps before it (the phase moved about
12 ps over the ten cycles), and between the reference edges at 84.67 and 92.67 ns it passed to
the other side: the window from one reference edge to the next then held 33 edges, although the
phase never moved by a whole oscillator period.

Fix: `aboc_meas lock` moves every count window by the same shift of less than half an oscillator
period, the circular mean of where the first oscillator edge after each reference edge lies in
its period, less half a period, so the windows' bounds fall half way between oscillator edges.
A slip of a whole period over the ten cycles still reads 1. The measurement test `count window`
holds edges that straddle the reference edges with a 12 ps wander (0 without a slip, 1 with one
either way), which the former count read as 1 cycle in a single window; the same waveform of the
ss_hot run reads `count_err = 0` and `cycle_count_err = 0`.

## The oscillator's operating point at ff_cold with the servoed tail

With the repaired core, the loop bench at ff_cold stopped in `loop_vco_op.sp` on "out of range
for cosh" from the kit varactor of a slice of core B (`signoff sim signoff/aboc.toml loop --corner
ff_cold`, schematic). The deck went straight to gmin stepping, which leaves the tap stacks with
almost no conductance under their mirrors, so the slices biased from tap3 swing far negative. A
200 us transient operating point, as in the model bench's loads deck, ran for eight minutes with
the cores oscillating and failed the same way. Fix: the deck starts Newton from the slow nodes'
levels (taps, slices, tail and servo nodes, bank switches) in the preset's settled oscillator run,
one `.nodeset` each; the same operating point then came out at tt (the same start state and
pre-run frequencies as before), and ss_hot and ff_cold ran to their ends.

## Whole loop off the oscillator bench's frequency

The preset's vctrl from the oscillator bench's tuning curve put the whole loop 2.7 MHz above
4.0 GHz at tt (first pre-run of the run of 2026-12-23, 0.867 V). Side runs of the oscillator
deck at tt (schematic, code 22, trim 8, 8 ns from the same settled start, frequency over 2 to
8 ns) split it up:

| change to the oscillator run | frequency |
|---|---|
| the bench's run, vctrl on an ideal source at 0.8486 V, damped trapezoidal rule (xmu 0.495) | 3997.93 MHz |
| plain trapezoidal rule, as the loop runs use | 3996.38 MHz |
| and vctrl through the preset gate and the filter from a 0.8456 V preset, with the pump parked (vctrl 0.8498 V) | 3999.37 MHz |
| the whole loop, same rule and start (preset 0.8456 V, vctrl 0.8486 V) | 3999.2 MHz |

So the loop's own vctrl network, where the varactors leave a ripple at twice the oscillator
frequency, reads about 3 MHz above an ideal source, and the damping reads 1.55 MHz above the
plain rule. The park switch pulls vctrl 2.9 mV above the preset (0.37 MHz), and the bench's short
oscillator runs read about 0.8 MHz below the level the tail servo reaches some 30 ns later.
Fix: the bench runs the oscillator once in the loop's vctrl network with the plain rule
(`benches/loop_osc.sp`) at the curve's vctrl and moves the preset by what it reads over Kvco
(2.32 MHz at tt, `network_offset_mhz`). The whole loop then held at 4000.28 and 4000.16 MHz, so
no second start was needed.

## Start transient of the whole loop

The whole loop started with `uic` from every node given. ngspice keeps the kit varactor's charge
as the current of an inductor inside its charge-defined capacitor, which `.ic` cannot set, so
every varactor started with no charge: in the first 60 ps vctrl rose from 0.846 to 1.07 V through
the preset gate, and the slices and taps were thrown off (tap3 35 mV low), after which they came
back through the ladder with a time constant of about 10 ns. The oscillator ran 15 MHz high at
first and was still 0.4 MHz off at 44 ns, which is why the pre-runs needed 44 ns (runs of the
whole loop's deck at tt, schematic, 30 ns each). Tried: the tanks and slow nodes from the
oscillator bench's own start (coil current of the settled swing, slow nodes less their jump),
still with `uic`: the same transient. Fix: no `uic`. The operating point holds every node the
start state gives and solves the rest: the varactors' charges, the coil's inner nodes and the
oscillator's nodes other than the tanks and the slow nodes, which start as the oscillator bench
starts a run from a settled one. The coil's inner nodes must be left out, because a coil held at
both ends takes an absurd DC current (74 MA in the first try). The whole loop then ran between
3999.08 and 3999.49 MHz from 1 to 20 ns at the same preset, and its windows agree from the start.

## Sources altered at a stop keep their old breakpoints

The first settling run that set its reference at a stop read a phase series with jumps of up to
10 ps between single cycles, where the run before read a smooth one (tt, schematic). ngspice sets
a source's next breakpoint from the settings it has at the time and only looks again once that
breakpoint is passed, so a pulse set to start at 1 us and altered at 18 ns gave no breakpoints
at its new edges, and the 40 ps steps went across the reference's 50 ps ramps. Fix: before each
stop the reference, acquire and release sources have their first corner 1 ns past the stop, so
the next breakpoint is set from the altered settings (checked on a small RC deck: with the old
corner at 100 ns there is no time point at the new edge, with it just past the stop there is).

## A stop in the log

The bench's log check stops on "simulation interrupted", which ngspice prints at every stop the
deck asks for. The loop runs' log is checked by the bench with exactly those lines taken out,
three a stop, and fails when their count differs from the stops it asked for. At the first stop
ngspice may print the message it kept from the operating point ("Too many iterations without
convergence", where the settling deck's first Newton pass gave way to gmin stepping) in place of
"pause requested"; that is accepted at the first stop only.

## Rail load of the first start

With the start state's rail load at a fixed first guess of 1.9 mA, the first hold at ss_hot and
ff_cold drifted by +8.7 and −15 mV against the 2.75 mV the rule allows over it, so each started
again with the load read from its hold (1.695 and 2.277 mA), at the cost of a 14 and a 20 ns hold
(48 and 105 s of CPU; `signoff sim signoff/aboc.toml loop --corner C --samples 0`, schematic).
The CML divider's current in the oscillator run in the loop's vctrl network, 1.036, 0.813 and
1.305 mA at tt, ss_hot and ff_cold, leaves 0.915, 0.882 and 0.972 mA for the rest of the clock
path, 0.51 mA per volt of VDD at every corner within 2%. Fix: the first guess is the divider's
current plus 0.51 mA/V times VDD. Tried first: the whole clock path in that oscillator run, which
gives the load itself (1.941 mA at tt) but took 114 s of CPU for 8 ns with 11.8 Newton
iterations a time point; not used.

## The dividers' first fb edges

The runs took the reference's alignment from the last fb edge before the stop and required two,
because the dividers' first edge lies off their later ones. The edges at the start differ by
corner: one at 0.5 ns at tt, two at 0.36 and 3.30 ns at ss_hot, and none at ff_cold, whose first
edge at 9.03 ns is already a regular one, so two edges held the ff_cold run 6 ns longer. Fix:
only edges from 6 ns on are taken, and the hold goes on until there is one.
