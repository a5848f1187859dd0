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
