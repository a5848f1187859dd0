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

## Operating point errors on the idle core

Even with the clamps, a plain Newton pass at ff_cold sometimes threw the varactor expression on core B out of range before gmin stepping converged. ngspice logs that as an error and the bench stops. The decks now use `noopiter`, which goes straight to gmin stepping.

## Supply pushing (open)

Pushing reads -187 to -258 MHz/V against 5 MHz/V. The tail current rises about 5% per 100 mV of VDD and the core converts amplitude to frequency at about -390 MHz/V. A longer tail and a fixed bias supply each removed less than 15% of it. Not fixed yet.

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
