# Supply pushing

The oscillator's supply pushing is read per tone frequency as the sum of four paths by which
VDD reaches the tank. Each path has a supply pin of its own in the bench's copy of the
netlist, so it can be moved alone:

| path | what it supplies | quantity it moves |
|---|---|---|
| tail | tail DAC, replica, gate steering, enable pull-up (`vdd_tail`) | tail current |
| ladder | the PMOS mirror that feeds the tap stack and the tail's reference diode (`vdd_ladder`) | tail current, taps |
| cores | every other vdd connection: the top level's kit cells, the mode switches, the peak detector | VDD itself |
| bias | the bias block | tail current |

The bench rewrites `vco_core` and `top/vco.spice` in its own run folder and never touches the
product files. Every device listed for the tail or the ladder must be found with a vdd
connection, so a renamed device cannot drop out of its path unseen. The divider runs from the
clock rail, which the regulator holds against VDD tones, so it is kept at 0.85 of the corner's
supply in every run.

## Method

- Static sensitivity of each path: two settled runs with that pin 50 mV up and down, at the
  4.0 GHz code, the final trim and park.
- Transfer of each path: one `.ac` run (`benches/osc_paths.sp`) at the operating point, from
  1 Hz and at the 12 tone frequencies (log spaced from 100 kHz to 50 MHz) and 10 MHz. It reads
  core A's tail current through a 0 V source the bench inserts between the DAC drains and the
  tail node, the three taps and the tail's reference diode.
- The oscillator's own gain from tail current to frequency, from the settled runs at the final
  trim and one code above it.

The pushing of a path at tone frequency f is its static sensitivity plus that gain times the
change of its tail-current transfer from 1 Hz to f. For the ladder, what the tail current does
not explain of the static reading is scaled by the mean of the taps' transfers normalised to
1 Hz. The cores path is flat. The four are added as complex numbers, and the bench prints the
largest magnitude over the 12 tones with the sign of its real part (`push_dual_mhz_v`,
`push_single_mhz_v`), the four static figures and the tone check. The model table takes the
same sum at every tone (`MODE_push_hz_v`).

We first scaled each static reading by its path's transfer normalised to DC. With the servo
the tail current's DC transfer falls to a few µA/V, so that ratio blew up to tens of GHz/V at
the upper tones, although the tail path's static reading was set by other effects. The change
of the tail current from DC, times a gain measured on its own, stays well conditioned.

One transient confirms the sum: every supply pin carries a 10 mV sine at 10 MHz, the run starts
from the settled run at the same settings, and `aboc_meas fm` fits the frequency deviation in
phase with the tone and in quadrature over the last two periods. The two periods must agree
within 10%, or the run is made one period longer. The bench prints the transient's pushing
and its ratio to the sum (`push_dual_tone_mhz_v`, `push_tone_ratio`).

## What moves the frequency

The core turns swing into frequency at about -380 MHz per volt of differential peak (tt,
code 23, trim 16 against 18 on the first core). Reading the fundamental admittance of every
element on one tank node at both trims showed where it comes from:

| element | capacitance change for +36 mV of single-ended swing (fF) |
|---|---|
| PMOS pair, drain and gate | +16.6 |
| NMOS pair, drain and gate | +6.5 |
| varactor slices | +2.8 |
| mode switches | +2.0 |
| bank | -0.9 |

So about 85% is in the cross-coupled devices, whose channel charge changes as a larger swing
drives them deeper into triode and cutoff. The varactor's share is about a tenth; the same
trim step with the slices replaced by fixed caps gave -316 MHz/V. Every path that moves the
swing therefore moves the frequency by about 70 MHz per mA of tail current (-64 to -76 MHz/mA
measured). At the tail's 0.3 to 0.4 V of V_DS the tail unit's output conductance is 0.3 to
0.8 of its current per volt, so a tail that holds only its V_SG follows VDD by tens of percent
per volt.

## The repairs

The first core's paths, read by the bench's own functions at tt, dual-core, code 23 and trim
17 (side runs on the first core, schematic):

| path | static (MHz/V) | cause |
|---|---|---|
| tail | +153 | pbias follows the tail pin, and the ladder mirror's gate is pbias |
| ladder | -314 | the ladder mirror's V_SG follows its own source |
| cores | -15 | bank and mode-switch gate drive move the tank loss |
| bias | -21 | ib_vco rises 8% per volt of the bias block's supply, and tail and ladder follow it |

The tail and ladder readings are large and opposite because the ladder mirror shares the
tail's gate. Their sum with the others, -196 MHz/V, matches the -200 MHz/V of the static
reading with every pin moved.

The new core keeps the pair, the coil, the bank and the fixed cap and changes everything
that biases them:

- The tail gates are servoed by a replica at the tail's own V_DS. A level shifter from the
  tail node sets the gate of a cascode on the replica's drain, so the replica carries the
  reference current at the V_DS the tail sees. The gates' own capacitance is to vdd, so above
  the servo's bandwidth they hold their V_SG.
- The reference current comes from long degenerated NMOS sinks on a diode fed by a mirror of
  ib, through a 300 kHz filter, so it follows neither VDD nor most of ib's own supply
  sensitivity.
- The taps come from a stack of two NMOS diodes fed by a long PMOS mirror, with tap2 from a
  divider between them. A diode's V_GS moves with the logarithm of its current, so the taps
  hardly follow VDD or ib, and near 0.2 V of overdrive they hardly follow temperature.
- All three varactor slices are coupled through MIM and biased from their own tap, away from
  the tank common mode. This cut the conversion from -381 to -339 MHz/V.
- The DAC has a fixed part of 3.5 mA and five binary units of 150 µA, so one code moves the
  swing by about 3%.

Static readings of the new core's steps, each the same side run at tt, dual-core, code 23 and
the trim under the trip:

| step | tail | ladder | cores | bias | worst over the tones (MHz/V) |
|---|---|---|---|---|---|
| servo and stacks, L = 0.5 tail | -8.6 | -20.0 | -1.2 | -6.8 | -247 at 50 MHz |
| PMOS mirror of the stacks at L = 4 | -7.8 | -8.6 | -1.1 | -8.2 | -244 at 50 MHz |
| tail and replica at L = 1 | -5.7 | -8.1 | 0.0 | -7.2 | -167 at 50 MHz |
| filtered reference, 3.5 mA fixed part, 150 µA units | -10.2 | -8.4 | -0.1 | -7.4 | -211 at 50 MHz |

Three faults on the way were found by these readings (see the failure notes): the stack's
mirror ran in triode, the reference sink ran in triode behind its enable switch, and the
servo's cascode had too little output resistance.

The last row is the design. It reads 4 MHz/V worse than the row above at 50 MHz, which is
within the spread of the method (below), and its trim step at tt (7.8 MHz) meets R4-2 where
the 170 µA units of the row above gave 8.4 MHz.

## Results

The osc bench through `signoff sim signoff/aboc.toml osc` at each corner on the schematic.
Before is the first core with the same bench (its device lists for the paths set to the first
core's devices), after is the core of commit 56d2c35; the bench commits are given in the
oscillator note. The first core's fallback at tt and its whole ff_cold run stopped when every
kick of the fallback's first run stalled on the idle core's varactor expression, so those
cells are empty; its static reading with every pin moved was -204 and -187 MHz/V there in the
first-cut bench.

Static readings by path (MHz/V):

| corner | mode | | tail | ladder | cores | bias |
|---|---|---|---|---|---|---|
| tt | dual | before | +136.6 | -311.7 | -16.0 | -21.2 |
| tt | dual | after | -10.2 | -8.4 | -0.1 | -7.4 |
| tt | fallback | after | -21.6 | -6.9 | -0.9 | -6.0 |
| ss_hot | dual | before | -82.0 | -156.2 | -6.6 | -7.6 |
| ss_hot | dual | after | -60.3 | -8.2 | +1.3 | -4.0 |
| ss_hot | fallback | before | -107.6 | -143.5 | +0.6 | -4.0 |
| ss_hot | fallback | after | -80.4 | -7.5 | +4.1 | -3.2 |
| ff_cold | dual | after | -8.7 | -10.3 | +1.9 | -10.4 |
| ff_cold | fallback | after | -10.9 | -7.6 | -0.6 | -7.8 |

Magnitude of the sum at some of the tones and the row's figure (MHz/V):

| corner | mode | | 100 kHz | 1 MHz | 9.2 MHz | 50 MHz | row figure |
|---|---|---|---|---|---|---|---|
| tt | dual | before | 214 | 298 | 242 | 103 | -368 |
| tt | dual | after | 29 | 65 | 103 | 175 | -175 |
| tt | fallback | after | 38 | 75 | 193 | 250 | -250 |
| ss_hot | dual | before | 253 | 299 | 203 | 118 | -327 |
| ss_hot | dual | after | 74 | 121 | 334 | 366 | -366 |
| ss_hot | fallback | before | 255 | 276 | 187 | 134 | -285 |
| ss_hot | fallback | after | 99 | 270 | 372 | 374 | -374 |
| ff_cold | dual | after | 30 | 69 | 42 | 91 | -91 |
| ff_cold | fallback | after | 30 | 74 | 61 | 111 | -111 |

Tone check, dual-core, 10 mV at 10 MHz on every pin (MHz/V):

| corner | | transient | sum of the paths | ratio |
|---|---|---|---|---|
| tt | before | 334 | 229 | 1.45 |
| tt | after | 62.5 | 110 | 0.57 |
| ss_hot | before | 254 | 194 | 1.31 |
| ss_hot | after | 163 | 339 | 0.48 |
| ff_cold | after | 52.6 | 45.3 | 1.16 |

The first core's ladder mirror reads -0.13 V of V_DS beyond saturation at ss_hot, so it has
left its compliance as R3-2 said; the new top tap's mirror keeps 0.12 V (ss_hot) to 0.35 V
(ff_cold) in hand, with tap3 at 1.353 V at ss_hot.

Below about 1 MHz the new core pushes 30 to 120 MHz/V less than the first; at ff_cold it is
better at every tone. Above a few MHz it is no better, and at ss_hot, where the tail runs at
0.28 V of V_DS and the servo holds little even at DC, it is worse than the first core.

## What limits it

The static sum is now -26 MHz/V at tt against -212 MHz/V before, but above a few MHz the
pushing rises again to 90 to 370 MHz/V. The servo corrects the tail current only within
its bandwidth. Above it the tail holds its V_SG, and its output conductance at 0.3 to 0.4 V of
V_DS lets the current follow VDD by about 0.5 mA/V (50 MHz), which the core turns into about
-70 MHz per mA. Reaching 5 MHz/V at 50 MHz would need a servo bandwidth near 1 GHz, a tail
whose output conductance is 30 times lower, or a core whose swing moves its frequency 30 times
less. The tail has no headroom for a cascode (R3-10), and the conversion sits in the pair's
own channel charge, not in the varactor.

The sum of the paths rests on `.ac` transfers at the operating point, where the tank does not
swing and the tail sits at another V_DS. The 10 MHz transient therefore reads 0.5 to 1.3 times
the sum, depending on the design and corner, and the check of 20% is not met. The bench still
prints the sum as the row's figure, and the transient beside it.

## Attempts

| attempt | change | figure (tt, dual-core) |
|---|---|---|
| 1 | servo, diode-stack references, MIM-coupled slices | -247 MHz/V worst by path |
| 2 | longer mirror for the stacks | -244 MHz/V |
| 3 | tail at L = 1 (and, kept, the filtered reference and the finer DAC) | -167 MHz/V, -211 MHz/V as kept |

The row stays open at every corner, with -175, -366 and -91 MHz/V (dual-core) and -250, -374
and -111 MHz/V (fallback) at tt, ss_hot and ff_cold.
