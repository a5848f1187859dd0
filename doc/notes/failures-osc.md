# Oscillator design failures

## Tank kick through the coil

An initial condition of 0.9 V and 0.5 V across the tank forced 0.12 A through the coil at the operating point, and the transient stalled in the first nanosecond. The coil is a DC short, so any differential `.ic` sets up a coil current. We now kick with 20 mV either side of 0.6 V, which stores far less energy than the settled oscillation and starts it within 1.5 ns.

## Wide varactor fingers

A single `sky130_fd_pr__cap_var_lvt` of w=24 l=0.5 reads a Q near 1 at 4 GHz in accumulation, because the well and gate resistance grow with W/L. The first core tuned the wrong way (about -18 MHz/V) since the lossy varactor pulled the amplitude down at low vctrl and the amplitude term outweighed the capacitance change. Every slice is now built from w=2 l=0.25 fingers (vm sets the count), which gives Q of 8 to 15 in accumulation and about 50 in depletion.

## Tail headroom at ss_hot

With a 90 um PMOS pair and a 30 um NMOS pair the tail node sat 0.14 V below VDD at ss_hot, the DAC ran in triode and full code gave 1.09 V against the 1.265 V trip. The pair was widened to 180 um and 48 um, which lowers both gate drives by about 0.1 V, and the DAC step went from 200 uA to 250 uA so the fallback at ss_hot also reaches the trip.

## Idle core B in fallback

With core B's tail off and its tank shorted, pb and nb had no DC level, and the operating point at ss_hot sent the varactor charge expression out of range. The short now also closes two minimum NMOS clamps from pb and nb to vss (core A has the same devices, never on), and the bench starts core B at 0 V in fallback.

## Mode switch on-resistance

The first transmission gates (24 um NMOS, 36 um PMOS, both standard threshold) read 84 ohm at a 0.7 V tank common mode, where neither device has much gate drive. That is 0.58 of the tank half. Both devices moved to lvt (48 um NMOS, 64/0.35 PMOS), which gives 30 ohm, and the fixed tank cap was reduced to make up for their capacitance.

## Mode switch gate lines below ground

The device-voltage figure first read a hand-listed set of node pairs on the tanks, the core
tops, the varactor slices, pbias and two bank nodes, and none on the mode switches. Read over
every terminal pair of every MOSFET and varactor of the oscillator level, the bench gave 2.104 to
2.113 V at ff_cold in dual-core mode (osc bench of commit 8d2e3e4 run on the former `mode_sw`,
code 26, final trim plus one at park and final trim at both ends of vctrl), from the gate of
`xtpp` to its well. `onb`, driven by one `inv_2` with 2 fF of wire, swung from -0.22 to
+0.19 V, and `on`, driven by one `buf_2`, rose to 1.92 V. The transmission gates present about
0.2 pF (`onb`) and 0.15 pF (`on`) of gate capacitance at twice the oscillation frequency, which
couples the tanks' common-mode swing onto the lines, and the decode cells cannot hold them
against it.

A 2 pF MIM on each line now holds `onb` within -0.03 to +0.03 V and `on` within 1.887 to
1.892 V at ff_cold. Holding the lines also lowers the dual-core frequency by about 7 MHz at the
4.0 GHz code, because the gates' channel charge no longer moves with the common mode. The bank
absorbs it: the 4.0 GHz code moved from 26 to 25 at ff_cold.

Both capacitors first went to vss. The osc bench then read -131.8 MHz/V of dual-core pushing at
ff_cold against -105.8 MHz/V, but the 10 MHz tone transient read -54.2 against -54.7 MHz/V, and
the error of the pushing sum against it rose from 5.9% to 22.4%. The static path readings
behind the sum are differences of about 1 MHz between two runs of 13 cycles, each settled to
0.5 MHz. Run to 16 ns, the same path decks gave -10.4, -10.3 and -10.4 MHz/V (bias, ladder,
tail) against -10.7, -10.5 and -10.8 MHz/V before, so the circuit's pushing had not grown and
the bench's short static runs had moved by their own error. With both capacitors to vss, four
fallback runs at ff_cold from the presets of neighbouring codes failed at their first
transient steps on core B's varactor expression, and each cost up to 230 s before it started
again from the kick. Replayed from the same presets, the start of code 48 at vctrl 1.4 V ran
without the capacitors, with either one alone, and with `on`'s capacitor to vdd, so `on`'s
capacitor now goes to vdd, the rail the buffer holds it at in dual-core mode. That did not cure
the starts in general: in the whole CI run of commit 65b7509 five runs threw the cosh out of
range from their presets (three at ff_cold, one at ss_hot, one at tt) and started again from
the kick, where the CI runs of commit 611292c, which stopped on that message, met it at no
corner. Each costs the failed attempt, 70 to 270 s on that machine, and a run from the kick.
The figures are those of runs that settled by the rule.

## Operating point errors on the idle core

Even with the clamps, a plain Newton pass at ff_cold sometimes threw the varactor expression on core B out of range before gmin stepping converged. ngspice logs that as an error and the bench stops. The decks now use `noopiter`, which goes straight to gmin stepping.

## Supply pushing (open)

The first core pushed at -187 to -258 MHz/V. Read by path, its tail and ladder moved together
because the ladder mirror's gate was the tail's gate, the bias current rose 8% per volt of the
bias block's supply, and the core turns swing into frequency at about -380 MHz/V, mostly in the
cross-coupled pair's own channel charge. The new core servoes the tail, takes its references
from diode stacks and couples every slice through MIM. Its static sum is near -21 MHz/V at tt,
but above the servo's bandwidth the tail's output conductance still moves the swing, and the
worst tone reads 99 to 222 MHz/V over the corners and modes. Three attempts are recorded in the
pushing note; the row stays open.

## Ladder taps settle over about 80 ns

A run of 80 ns at tt (code 23, trim 17, park) showed the varactor ladder (lad3 from 1.443 V to
1.414 V and still falling) pulling the frequency up by 2.4 MHz between 6 ns and 76 ns, with no
window-to-window change above 0.2 MHz. The taps hang on 70 kohm of ladder and carry both cores'
coupling caps, so the common charge of the slices relaxes through them with a time constant near
80 ns, and the settling rule cannot see a drift that slow. The oscillator runs now start the
ladder, the slice nodes and the bank nodes from the settled values of the nearest earlier run, so
a bench's runs carry the slow settling from one run to the next. The design fix is R3-2's flat
reference for the ladder.

## Presets that crept from run to run

The first chained presets took each coupled node's settled offset from its tank at rest. The
varactor and the switch junctions hold another charge at a swing, so every run started 10 to
25 mV off on the slice nodes, drifted during the run, and handed the drift on. Over one bench
the dual-core frequency at code 23 crept about 6 MHz high. Each run now records the jump of every slow
node, and of each tank's common mode, between the operating point and its first cycle, and the
next run starts that much the other way.

## Pushing read with frozen slow nodes

With presets taken across supplies, the ±50 mV runs kept the ladder and slice nodes of the
nominal supply, and the dual-core pushing read -152 MHz/V against -198 MHz/V. Presets now come
only from runs on the same supply, so each pushing run starts from its own operating point as
before.

## Preset start that fails in the fallback

In the first CI run with the settling rule, the osc bench stopped at ff_cold on the fallback's run
at vctrl 0.4 V. It started from the presets of the fallback run at park (0.945 V), and at the
first step the idle core B's varactor expression left the range of cosh and the time step
collapsed. The kick start that the runs used before presets existed had passed there. A run
whose start from presets fails before its stop now starts again from the kick, and that start
is judged by the settling rule as every other run is. The rerun at ff_cold passed, and its band
ends lie within 3 MHz of those of the previous revision, which read before the slow nodes settled.

## Preset start whose operating point overflows the varactor

With the mode switches' gate-line capacitors, two runs that start from the presets of earlier
runs threw the kit varactor's cosh out of range in the operating point: the trim search's run
at trim 6 at ss_hot, where ngspice went on after dynamic gmin stepping, and the fallback's walk
at code 41 and vctrl 0.4 V at ff_cold, whose time step then collapsed at 50 fs while ngspice
still exited 0. The bench stopped on the logged errors. Such a run now counts as a failed start
from the presets and starts again from the kick, as a run from a kick with the same message
already tried the next kick.

## Stack mirror in triode

The first reference stack was fed by a PMOS mirror of 32/4 um at 80 uA, 10 uA a square, which
needs about 0.55 V of V_DS; it had 0.43 V. Its current then followed VDD, and the ladder path
read -84 MHz/V. The mirror is now 384/4 um, near weak inversion, and saturates from about
0.2 V.

## Reference sink behind its enable switch

The tail's reference sink first sat below a 4/0.15 um enable switch whose gate is `en`, driven
from the cores' supply. The switch dropped 0.31 V, which put the sink in triode, so the
reference current followed the cores' supply through the switch: the cores path read -42 to
-71 MHz/V where the bank alone gives about -1. The switch is now 20/0.15 um and the sink a long
degenerated device with 0.6 V of V_DS to spare.

## Servo cascode without output resistance

With the replica's cascode at L = 0.5 the replica's drain moved 6% of VDD, so the servo held
the tail current to only a fifth of its open-loop supply sensitivity. At L = 1 the DC transfer
fell from 0.64 mA/V to 3 uA/V at tt. At ss_hot the tail runs at 0.28 V of V_DS with the tail
node's 8 GHz ripple on it, and the tail path still reads -60 MHz/V there.

## Pushing sum normalised to DC

Scaling each path's static reading by its transfer normalised to 1 Hz works while the quantity
moves at DC. Once the servo held the tail current's DC transfer near zero, the ratio grew to
tens of GHz/V at the upper tones, although the tail path's static reading came from other
effects. The sum now adds, for each path, the oscillator's measured gain from tail current to
frequency times the change of the tail current's transfer from DC.

## Short high-po resistor

A `res_high_po_0p35` of 1.1 um reads 2.06 kohm, not 1.2 kohm, because the contacts weigh as
much as a micron of body. The reference then gave 105 uA against 180 uA. The 1.2 kohm is now a
`res_high_po_0p69` of 1.5 um.

## Kick start that stalls

Some kicks of the tank stalled the time step in the first picoseconds, on the coil's
substrate node or on the idle core's varactor expression, and another kick of the same run
went through. A kick that fails now tries the next of four before the bench stops. The first
is centred at 0.7 V, near the tank's common mode, because the MIM-coupled slices took the
kick's common-mode jump onto their taps and needed some 20 ns to recover; the first core's
fallback only started from kicks about 0.6 V.

## Detector slower than a run

The peak detector's hold node and comparator need 20 to 50 ns to decide near the trip, while
an oscillator run lasts about 3 ns. The trim is now decided by `amp_hi` in a run that holds a
code and then the next for 50 ns each, longer while `amp_hi` still moves.

## Detector hold started at its threshold (not kept)

Each detector hold starts from the operating point, where the hold node `rm` sits 0.4 V under
the replica's level `rr`, and most of the 50 ns goes into bringing it up. We tried starting
`rm` at `rr`'s operating-point value, holding 25 ns, reading `amp_hi` over two windows of 5 ns
that must agree, and doubling the hold for the moving code only. In side runs of the bench's
own hold decks (schematic) at tt, dual-core code 22, trim 10 set `amp_hi` after 12.5 ns instead
of 42 ns and trim 9 stayed low, and `rm - rr` settled at +5.8 and -3.0 mV, as after 50 ns from
the operating point (+5.9 and -2.9 mV). Full bench runs then gave:

| corner | trims, dual-core / fallback | against | detector holds (s) | against |
|---|---|---|---|---|
| tt | 9 / 16 | 9 / 16 | 114 (5 runs) | 183 (5 runs) |
| ss_hot (stopped after the fallback's holds) | 9 / 21 | 9 / 18 | 251 (9 runs) | 533 (10 runs) |
| ff_cold | 9 / 15 | 9 / 16 | 134 (5 runs) | 259 (6 runs) |

The change was reverted, because two trims moved. Two side runs show why neither reading is a
settled one:

- ff_cold, fallback code 45, trim 16, held 200 ns from the operating point: `amp_hi` is high
  from 58 to 130 ns and low after it. `rm - rr` overshoots to +2.8 mV and settles near +1.4 mV,
  where the comparator's output (0.85 V) sits just under the inverter's trip. The 50 ns hold
  reads it low before it rises, and a start at the threshold reads it high in the overshoot
  (+2.9 mV at 25 ns).
- ss_hot, fallback code 30, trim 19, held 50 ns from the threshold: the differential peak
  rises from 1.245 to 1.270 V while the tail's gate node pbias falls from 0.9645 to 0.9406 V.
  The servo settles over some 100 ns, which the 5-cycle windows of a 3 ns run do not see, so the
  detector's answer follows the hold's length. After 21 moved at 50 ns, the bench's hold of
  100 ns carried on to 20, 19 and 18, and 18 is the trim this carried hold gives.

The trims therefore depend on the hold's start and length. Doubling the hold only for the
moving code (with the start at the operating point) would read code 20 at ss_hot after 50 ns,
before it trips at 59 ns, and move that trim to 20. We have not run that variant.

## Amplitude still moving at ss_hot (open)

A run counts as settled when two windows of five cycles agree within 0.5 MHz and 5 mV, and
most runs last about 3 ns. At ss_hot in fallback the servo drifts the amplitude by about
0.5 mV/ns after that (see above), so the amplitudes of the trim search and the detector's
decision come from a tail that has not settled. The logic waits about 190 ns a code, from the
previous code's settled state. Reading it properly needs a longer hold or a start from a
settled servo, and is open.

## Pushing sum against the tone transient

The first form of the sum took each path's tail-current transfer at the operating point, where
the tank does not swing and the tail node sits at another V_DS. The 10 MHz tone transient read
0.57, 0.48 and 1.16 times that sum at tt, ss_hot and ff_cold. The transfers are now taken with
core A's tail node held at its mean over the settled run, and closed through the swinging
core's own tail-node response and gain. The ratio is 0.96, 0.96 and 1.20, and the error of the
sum is 5.8% and 5.3% at tt and ss_hot. At ff_cold the phases differ by 19 degrees and the error
is 34%, which stays open (see the pushing note).

## Bench CPU time (open)

The osc bench took 1341, 2461 and 1340 s at tt, ss_hot and ff_cold against about 600. It now
prints each ngspice run's CPU time. Attempts, each a full bench run on the schematic:

| attempt | change | CPU (s) |
|---|---|---|
| 1 | transfers with the tail node held, tone check in both modes | 1560 at tt |
| 2 | tone check in dual-core mode only, each code read from its own start by the detector | 979 at tt, 1779 at ss_hot, 1195 at ff_cold |
| 3 | `.save` of only the written signals (one range run alone) | 3.5% less on that run, not kept |
| 4 | detector holds started at the threshold, 25 ns, doubled for the moving code only (above) | 971 at tt, 1137 at ff_cold (holds 114 and 134 s), ss_hot stopped with 251 s of holds; trims moved at ss_hot and ff_cold, reverted |
| 5 | tone check started from the end of the detector's hold at the final trim, so its first two periods agree at ss_hot | side runs: ss_hot 161 s against 172 + 265 s, tt 156 s against 173 s; kept |
| 6 | range runs of 15 cycles instead of 13.2 once a range run of the mode had needed a second window (with 5) | 1303 at ss_hot, range 308 s against 427 s; high ends crept up to 0.97 MHz over the walk, not kept |
| 7 | `.save` of the written signals in the osc bench's own runs only | a 50 ns hold 32.9 s against 36.7 s, same record; kept |
| 8 | supply-path transfers with two frequencies to each ac sweep (three linear points) | 7.3 s against 18.4 s at tt, same transfers to the printed digits; kept |
| 5, 7, 8 | final runs of this revision | 884 at tt, 1338 at ss_hot, 979 at ff_cold |

The before figures of attempts 5 to 8 are from the whole CI run of commit 12a1244, on a busier
machine. About 10% of the cut in the final runs is the quieter machine (the oscillator note has
the runs by kind). Codes, trims and range ends are the same at every corner, and only the tone
check's three figures moved (its pushing by +0.06%, +1.5% and -0.8% at tt, ss_hot and ff_cold).

Attempt 6 was the only one that changed a range figure. At ss_hot the dual-core range runs of
13.2 cycles leave 0.51 to 0.66 MHz between their windows because of the start transient, and the
bench ran each again for 26.4 cycles from where it ended. Reading the doubled runs' own records
at 15 cycles gave under 0.2 MHz, so the walk's later runs were started at 15 cycles. Each of them
passed, but it started from the previous code's 15-cycle state, which had not settled as far as
a doubled run, and the high ends rose by 0.35, 0.68 and 0.97 MHz over codes 15, 14 and 13
(`dual_high_ghz` 4.10883 against 4.10786 GHz, `dual_overlap_mhz` 71.15 against 70.67). That is
more than the rule's 0.5 MHz, so the doubled runs stay.

The limit is still missed at every corner. The detector holds (168 to 462 s), the range runs
(273 to 388 s) and the tone check (144 to 154 s) take 595 s at tt and 999 s at ss_hot in the
final runs, and each is held by its own reading: the trims follow the hold's start and length
(attempt 4), every code between the band's edges enters a row, and the tone needs two agreeing
periods after its lead.

The whole CI run of commit 8444381, with the damped deck, read 881, 1242 and 825 s at tt, ss_hot
and ff_cold: detector holds 218, 436 and 128 s (6, 9 and 4 holds), range runs 262, 381 and 285 s,
tone check 131, 128 and 133 s.

Three more cuts were looked at and not taken then:

- A tone run continued by a period where its windows disagree, instead of run again from the
  start (172 s at ss_hot). ngspice can pause at a time and resume, but it logs "simulation
  interrupted" at each pause, and the benches' log check stops on that line. Tried on a small RC
  deck only, and taken later as attempt 10.
- `.save` of only the written signals, again on `range_dual_21_low` at tt: 8.78 s against
  8.90 s, with the same record.
- A detector ramp that starts one code above the search's answer in dual-core mode, where the
  detector trips above 0.74 VDD at every corner. It would save one hold at tt and ss_hot, but at
  ff_cold trim 10 moves at 50 ns and the doubled hold would then read trim 9 at 100 ns, which
  the present walk reads at 50 ns, so it could move that trim. Taken later on the damped deck
  as attempt 13.

The model bench's own trim search still started at trim 20, far above the trip of the present
DAC, so each of its runs started from a preset several codes away and 24 of them had to run
again. It now starts at 10 as the osc bench does: 787 s became 556 s at tt, and 697 s with the
loads deck's transient (below), on a machine running three oscillator benches beside it.

### Paused runs and a 50-step walk of the range

The next cuts remove work that the bench simulated twice, and the 200-step range runs whose
ends enter no row. Each ngspice run now prints its time points beside its CPU time, because on
this machine the CPU time of one and the same run moved by up to a third between the runs
below (the tone check, the same run in every bench, read 162 and 165 s at tt, 187 and 215 s at
ss_hot and 183 and 234 s at ff_cold), while its time points do not move.

| attempt | change | result |
|---|---|---|
| 9 | the detector's hold pauses at its end (`stop when time > T`) and goes on in the same run to twice the hold while `amp_hi` moves | 50 045 time points of holds at tt against 70 057, the same readings; kept |
| 10 | the tone check pauses after its two periods and goes on by a period while they disagree, instead of running again from the start | the same record to 220 ns (side run at tt: -70.3044 MHz/V as before); saves nothing while the two periods agree, as they do at every corner; kept |
| 11 | the range walked at 50 steps, with 200-step runs only for the ends that enter a row (oscillator note, Range) | range runs 24 to 46% fewer time points; kept |
| 12 | the range runs other than the code's own ends, and the device-voltage run, go on by a window of five cycles in the same run until they settle, instead of running again with twice the stop | device-voltage runs 6 085 time points against 10 387; moves the dual-core high end at ss_hot by +0.61 MHz (below); kept |
| 13 | the dual-core detector ramp starts one code above the search's answer | one hold less at tt, the same trims at every corner; kept |

Attempt 13 was looked at before and not taken, because at ff_cold trim 10 then moved at 50 ns.
On the damped deck no dual-core code moves at 50 ns at any corner (tt reads trim 10 low and 11
high, ss_hot 9 and 10, ff_cold 10 and 11), so a ramp one code up reads the same trims. It saves
a hold only where the search's answer lies one code under the final trim (tt).

A paused run logs "simulation interrupted" at each pause. The deck echoes "osc pause" after
every pause it asked for, and the bench removes the interruption lines only when their number
equals the number of those echoes, then runs the usual log check on the rest. ngspice puts a
time point on each pause, so a hold that goes on past 50 ns differs from one started again
with 100 ns in the numerical noise (3.97694 against 3.97695 GHz in the last windows of the
fallback's hold at trim 17 at tt, the same reading of `amp_hi`).

CPU time by stage before and after, in s, with the time points in thousands in parentheses.
At tt both benches ran at the same time, the bench of commit 239a553 with the stage calls and
the time points added against the bench of commit c35ca09. At ss_hot and ff_cold the before
runs are the bench of commit 239a553 run on the same day, beside other benches, and the after
runs are the final runs of this revision (all schematic). The before run at ss_hot had no stage
calls, so its column gives the ngspice runs grouped as the stages, and its time points are
estimated from each run's stop and step.

| stage | tt, before | tt, after | ss_hot, before | ss_hot, after | ff_cold, before | ff_cold, after |
|---|---|---|---|---|---|---|
| code and trim | 102 (22.1) | 103 (22.1) | 112 (22.4) | 118 (23.5) | 123 (20.2) | 110 (20.2) |
| detector | 296 (70.7) | 199 (50.7) | 657 (142.4) | 495 (132.5) | 188 (40.0) | 156 (40.0) |
| gain | 46 (7.8) | 42 (7.8) | 52 (7.7) | 37 (7.7) | 33 (5.2) | 30 (5.2) |
| pushing | 106 (19.3) | 112 (19.3) | 132 (19.2) | 102 (19.3) | 153 (19.3) | 136 (19.3) |
| tone check | 163 (44.0) | 166 (44.0) | 187 (44.0) | 216 (44.0) | 184 (44.0) | 234 (44.0) |
| range | 317 (85.8) | 281 (64.9) | 550 (127.4) | 331 (69.0) | 439 (90.7) | 309 (56.3) |
| device voltage | 39 (10.4) | 23 (6.1) | 42 (10.3) | 30 (6.1) | 43 (10.4) | 26 (6.1) |
| mode step | 4 (0.6) | 3 (0.6) | 10 (1.7) | 9 (1.7) | 4 (0.6) | 4 (0.6) |
| bench (`cpu_s`) | 1073 (260.7) | 929 (215.5) | 1788 (375.0) | 1338 (304.0) | 1167 (230.4) | 1004 (191.7) |

The time points fell by 17% at tt, 19% at ss_hot and 17% at ff_cold, and the CPU time by 13%,
25% and 14%. The range's CPU time fell less than its time points at tt, because its 30 new
50-step runs each carry about 1.1 s of parsing and operating point.

Every code, trim, Kvco, pushing, tone-check, tap, power, amplitude, trim-step, mode-step and
50/200 figure is the same to every printed digit at all three corners, and so is the device
voltage, whose largest value comes from the code's own range ends, which run as before. The
range figures moved:

| figure | tt, before / after | ss_hot, before / after | ff_cold, before / after |
|---|---|---|---|
| `dual_low_ghz` | 3.89328 / 3.89339 | 3.89868 / 3.89868 | 3.88964 / 3.88975 |
| `dual_high_ghz` | 4.11694 / 4.11673 | 4.10825 / 4.10886 | 4.10072 / 4.10058 |
| `dual_overlap_mhz` | 85.6781 / 85.6689 | 71.0575 / 71.3916 | 91.7701 / 91.7168 |
| `single_low_ghz` | 3.8943 / 3.89422 | 3.88704 / 3.88682 | 3.89431 / 3.89421 |
| `single_high_ghz` | 4.11745 / 4.11703 | 4.11574 / 4.11551 | 4.11329 / 4.11319 |
| `single_overlap_mhz` | 79.1431 / 79.1138 | 66.6899 / 66.6722 | 81.5658 / 81.5321 |

At tt no range run needed a second window in either bench, so the moves there come from the
start. A 200-step run now starts from the 50-step walk's settled state of the same code, where
it started from the 200-step run of the neighbouring code, and its slow nodes carry another
history: `range_single_33_high` settles 0.42 MHz lower from its third cycle on, with 2 mV more
swing. At ss_hot most range runs need a second window. `range_dual_13_high` went on by one
window and read its last window about 18 cycles after its start (4.10886 GHz), where the run
again with twice the stop read it after about 40 (4.10825 GHz). A side run of 30 ns from the
same start shows why: the frequency falls by 0.05 to 0.09 MHz every five cycles all the way
(4.1088 GHz at 15 cycles, 4.1082 GHz at 50, 4.1074 GHz at 115), a drift that the rule's 0.5 MHz
between windows cannot see (Ladder taps settle over about 80 ns). Both readings pass the rule,
every move is under its 0.5 MHz, and every range row keeps its margin (the least is the
dual-core high end at ff_cold, 0.58 MHz above 4.1 GHz).

The shared functions keep their old behaviour unless a run asks for a pause. The model and
pump benches at tt (`signoff sim signoff/aboc.toml model --corner tt --samples 0`, and the same
for `pump`, schematic) gave the same 29 and 25 figures as before, and the same model table byte
for byte, and `osc_deck` writes the loop bench's decks unchanged.

The walk's estimates fell within 0.20 and 0.22 MHz of the 200-step runs at tt (dual-core and
fallback), within 0.66 and 0.10 MHz at ss_hot and within 0.43 and 0.12 MHz at ff_cold, against
margins of 0.86 and 0.88, 0.87 and 1.03, and 0.68 and 0.76 MHz. At ss_hot every dual-core
estimate lies about 0.5 MHz low, because the code's own ends, run again with twice the stop,
read later on the drift than the other runs, which go on by a window.

The bench stays above its 550 s and above half of its time before (open). What is left is held
by the readings the rows and figures come from:

- The tone check (44 000 time points, a fifth of the bench at tt) is a 20 ns lead and two
  periods of the 10 MHz tone, the shortest reading its rule allows.
- The detector's holds (40 000 to 132 000 time points) hold 50 ns at 50 steps a cycle, and
  100 ns once a code has moved. In side runs at tt (dual-core trims 9 and 11 held 100 ns) the
  hold node `rm` approaches its level with a time constant of about 10 ns, to 5.1 mV under and
  13.0 mV over `rr`, and in the bench the fallback's trim 17 sets `amp_hi` only at 46 ns. A hold
  that ends before then reads trim 17 low at tt, and the trims depend on the hold's length
  (Detector hold started at its threshold), so the holds keep theirs. At ss_hot the fallback's
  ramp starts five codes above its trim and holds four of them 100 ns.
- The supply-path runs (19 000 time points) each start from the kick at their own supply and
  run 6 ns, because the static pushing is the difference of two such runs 100 mV apart.
- The searches and the park, gain and device-voltage runs (37 000 time points at tt) give
  figures or the starts of the runs that do.

Together these are 150 000 time points at tt, 70% of the present bench, before any range run.

## Loads deck of the model bench

With the new core the operating point of `benches/model_loads.sp` logged "out of range for
cosh" from core B's third varactor slice, and the benches' log check stopped on that line. The
first Newton step from zero linearises each core's tap stack while both diodes are off, so the
only conductance left on tap3 is the long PMOS mirror's output and gmin. tap3, and through
5.6 kohm the slice nodes it biases, landed near -150 V (a nodeset on tap3 alone removed this
first error, one on tap1 moved it to -100 V), and the kit varactor's charge expression takes the
cosh of that voltage over 0.125 V. The MOSFETs limit their own voltage steps, the varactor's
expression does not. Newton then failed and gmin stepping overflowed the same expression on its
way. The first core fed its slices from a resistor ladder, which holds the taps from the first
step. Tying the upper diode's gate to vdd also removed the error because it turns that device on
from the start.

Source stepping alone (`noopiter`, `gminsteps=0`) removed the lines at tt and ss_hot, but at
ff_cold it overflowed the same expression once, and a nodeset on tap3 with the default steps
still overflowed in gmin stepping at tt. The deck now takes its operating point from a transient
of 200 us from zero with Newton, gmin and source stepping off (`optran 0 0 0 100n 200u 0`), in
which every node moves at a finite rate. No corner logs the line. Side runs of the deck alone
(schematic) against the gmin-stepped operating point:

| corner | park source resistance, gmin stepped / transient (kohm) | vctrl load (pF) | deck CPU (s) |
|---|---|---|---|
| tt | 20.165 / 20.171 | 0.9662 / 0.9662 | 57 |
| ss_hot | 24.033 / 24.043 | 0.8133 / 0.8133 | 54 |
| ff_cold | 17.059 / 17.059 | 1.1394 / 1.1394 | 58 |

The filter values agree to all printed digits. A transient of 10 us left the park resistance
0.16% off at ff_cold, so the deck runs 200 us. The gmin-stepped column at ff_cold and ss_hot
comes from the default steps, which log nothing there.

## Mismatch samples whose first oscillator run would not start

In the pump bench's mismatch samples at tt (`signoff sim signoff/aboc.toml pump --corner tt
--samples 10`, schematic) the first oscillator run (`find_1_32`) of samples 4 and 9 threw the kit
varactor's cosh out of range. In sample 9 the operating point from the first kick logged the
error and ngspice went on, so the log check stopped the bench before the next kick was tried.
Fix: a run from a kick whose log holds that error is a failed start, and the kicks end with one
that also starts each core's taps and slices at the reference's levels; sample 9 then ran (CI run
of commit 12a1244). Sample 4 fails from every kick about 2.5 ns into the transient on a slice
node; a scratch run of its deck with gear integration in place of trap ran to its end, so it is
the trapezoidal rule's ringing at the varactor's stiff internal node. The oscillator deck now runs with
`xmu=0.495`, which damps that ringing, and sample 4 runs to its end (-63.47 dBc, code 18).

## Damped trapezoidal rule in the oscillator deck

With `xmu=0.495` in `benches/osc_run.sp`, `range_dual_16_low` at ss_hot read 3.95701 GHz and
1.2552 V against 3.95680 GHz and 1.2566 V (the CI run's deck, rerun alone). The osc bench at
ss_hot kept every code and trim, and every range end moved by less than 0.4 MHz. At ff_cold the
detector's held run at the dual-core 4.0 GHz code now decides trim 10 where it decided 9 (the
fallback's code went from 45 to 46), so the dual-core band moved down by one trim step:
3.88964 to 4.10072 GHz against 3.89773 to 4.11047 GHz, still meeting both ends, the high one by
0.7 MHz. The trim lands on the detector's threshold at this corner, so a change of a fraction of
a MHz in the held run moves it; the calibration at the loop's amplitude comes with the work on
the search sequence (Design review, R4-2 and R4-3). The tone check at ff_cold agreed with the sum
of the paths within 5.9%, against 33.6% before; the damping and the new trim both changed, and
the run does not separate the two. The osc bench runs of 2026-12-23 on this deck read the tone
check within 4.7%, 3.2% and 5.9% at tt, ss_hot and ff_cold (schematic), inside the 20% the
pushing sum must be confirmed to.

