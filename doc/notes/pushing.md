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

- Static readings of each path: two settled runs with that pin 50 mV up and down, at the
  4.0 GHz code, the final trim and park. Each gives the change of the frequency, of core A's
  tail current and of the sum of its three taps.
- Transfers: one `.ac` run (`benches/osc_paths.sp`) at the operating point, at 1 Hz, at the 12
  tone frequencies (log spaced from 100 kHz to 50 MHz) and at 10 MHz. Core A's tail node is
  held by a source at its mean over the settled run at the same settings, so the tail and the
  servo sit at the V_DS they have while the tank swings. The run reads the tail current and the
  taps from each path's pin and from the held node itself.
- The swinging core's own response, from the settled runs at the final trim and one code
  above it: the change of frequency (G, Hz/A) and of the tail node (Z, ohm) per ampere of tail
  current.

At the operating point the tank does not swing, so the tail node there sits at another V_DS
and answers a change of tail current as a bare node would. The hold removes that node, and Z
closes the loop as the swinging core does. For a path with transfers Y (tail current) and T
(taps' sum), and Y_h and T_h from the held node, at tone frequency f:

| quantity | expression |
|---|---|
| tail current | I(f) = Y(f) / (1 - Y_h(f) Z) |
| taps' sum | T_c(f) = T(f) + T_h(f) Z I(f) |
| pushing | P(f) = R + G I(f) + S T_c(f) |

S is the taps' weight, what the ladder's static reading leaves after G, divided by its taps'
change. R is the part of each static reading that neither the tail current nor the taps
explain. The short static runs do not settle the servo, so their own tail current and taps are
used to take those shares out, and the static figure printed for each path is P at 1 Hz. The
paths are added as complex numbers at every tone, and the bench prints the largest magnitude
over the 12 tones with the sign of its real part (`push_dual_mhz_v`, `push_single_mhz_v`).
The model table takes the same sum at every tone (`MODE_push_hz_v`). The detector's supply
is on the cores path in both decks.

One transient checks the sum: every supply pin carries a 10 mV sine at 10 MHz, the run starts
from the end of the detector's hold at the final trim (50 ns, longer where the hold was doubled), and `aboc_meas fm` fits the frequency deviation in
phase with the tone and in quadrature over the last two periods. The two periods must agree
within 10%, or the run goes on by one more period (the run pauses after each period and the
bench measures the record so far). The bench prints the transient's pushing,
its ratio to the sum and the error of the sum against it (`push_dual_tone_mhz_v`,
`push_tone_ratio`, `push_tone_error_pct`). It runs in dual-core mode only, because at 220 ns it is the
bench's longest run.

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

The osc bench through `signoff sim signoff/aboc.toml osc --corner C` at each corner on the
schematic, with the core of commit 56d2c35 and the bench of commit f04494f (runs at tt, ss_hot
and ff_cold, `--samples 0`). The tail node's response and the gain come from the final trim
and one code above it:

| corner | mode | G (MHz/mA) | Z (ohm) |
|---|---|---|---|
| tt | dual | -61.5 | 147 |
| tt | fallback | -47.0 | 126 |
| ss_hot | dual | -53.0 | 156 |
| ss_hot | fallback | -37.8 | 123 |
| ff_cold | dual | -57.9 | 110 |
| ff_cold | fallback | -54.0 | 119 |

Static figures by path, the sum's value at 1 Hz (MHz/V):

| corner | mode | tail | ladder | cores | bias |
|---|---|---|---|---|---|
| tt | dual | -4.1 | -8.9 | -0.5 | -8.0 |
| tt | fallback | -3.9 | -7.7 | -2.2 | -6.9 |
| ss_hot | dual | -7.9 | -9.6 | -0.8 | -5.5 |
| ss_hot | fallback | -14.5 | -8.8 | +0.7 | -5.0 |
| ff_cold | dual | -8.7 | -10.6 | +2.2 | -10.7 |
| ff_cold | fallback | -7.4 | -8.3 | -1.2 | -8.5 |

Magnitude of the sum at some of the tones and the row's figure (MHz/V):

| corner | mode | 100 kHz | 958 kHz | 9.2 MHz | 50 MHz | row figure |
|---|---|---|---|---|---|---|
| tt | dual | 27 | 91 | 61 | 119 | -119.0 |
| tt | fallback | 26 | 82 | 86 | 131 | -130.8 |
| ss_hot | dual | 29 | 84 | 167 | 204 | -204.5 |
| ss_hot | fallback | 34 | 111 | 205 | 222 | -222.2 |
| ff_cold | dual | 33 | 111 | 44 | 93 | -118.9 (1.7 MHz) |
| ff_cold | fallback | 30 | 94 | 60 | 99 | -99.4 |

The row of 5 MHz/V is missed at every corner and in both modes. With the earlier form of the
sum the same core read -175, -366 and -91 MHz/V (dual-core) and -250, -374 and -111 MHz/V
(fallback) at tt, ss_hot and ff_cold, and the first core read -368 and -327 MHz/V (dual-core,
tt and ss_hot).

Tone check, dual-core, 10 mV at 10 MHz on every pin, from the same runs (MHz/V):

| corner | transient | sum of the paths | magnitude ratio | error of the sum |
|---|---|---|---|---|
| tt | -53.2 - j32.8 (62.5) | -56.8 - j32.0 (65.2) | 0.96 | 5.8% |
| ss_hot | -152.0 - j60.3 (163.5) | -157.2 - j67.2 (171.0) | 0.96 | 5.3% |
| ff_cold | -49.5 - j18.0 (52.6) | -44.0 - j1.0 (44.0) | 1.20 | 34.1% |

The error is the magnitude of the difference over the transient's magnitude. The sum agrees
within 20% at tt and ss_hot. At ff_cold the magnitudes agree within 20% (just) but the phases
differ by 19 degrees, so the check is missed there with 34%. The
fallback was checked once, in a side run at tt with the tone check in both modes (osc bench,
schematic): -83.5 MHz/V by the transient, a ratio of 0.93 and an error of 7.8%.

The top tap's mirror keeps 0.24 V (tt), 0.12 V (ss_hot) and 0.35 V (ff_cold) of V_DS beyond
saturation, with tap3 at 1.353 V at ss_hot.

The whole CI run of 2026-12-23 (`.ci/run` on commit 12a1244, after the divider and pump changes
were merged) read the same codes and trims, and the row figures within 2.2% of these: -119.0,
-204.5 and -118.6 MHz/V dual-core and -130.8, -222.2 and -97.8 MHz/V in the fallback at tt,
ss_hot and ff_cold, and a tone check within 5.8% and 5.4% at tt and ss_hot and 33.6% off at
ff_cold.

The whole CI run of 2026-12-23 on commit 8444381, with the trapezoidal rule of the oscillator
deck damped (`xmu=0.495`), read -117.9, -203.3 and -105.8 MHz/V dual-core and -129.9, -221.4
and -96.6 MHz/V in the fallback at tt, ss_hot and ff_cold (osc bench, schematic), and the tone
check within 4.7%, 3.2% and 5.9%. The dual-core trim at tt and ff_cold is now 10 where it was 9,
which moves the ff_cold figure most.

## What limits it

The static sum is -21 MHz/V at tt against -212 MHz/V on the first core, but above about a MHz
the pushing rises again to 90 to 220 MHz/V. The servo corrects the tail current only within
its bandwidth. Above it the tail holds its V_SG, and its output conductance at 0.3 to 0.4 V of
V_DS lets the current follow VDD, which the core turns into -38 to -62 MHz per mA. Reaching
5 MHz/V at 50 MHz would need a servo bandwidth near 1 GHz, a tail whose output conductance is
30 times lower, or a core whose swing moves its frequency 30 times less. The tail has no
headroom for a cascode (R3-10), and the conversion sits in the pair's own channel charge, not
in the varactor. At ss_hot the tail runs at 0.28 V of V_DS and the servo holds little even at
DC, which makes it the worst corner.

## Transfer method

| attempt | transfers | tone ratio (tt / ss_hot / ff_cold) | error of the sum at tt |
|---|---|---|---|
| 1 | at the operating point, the sum from the change of the tail current from DC (commit 01fb136) | 0.57 / 0.48 / 1.16 | not printed |
| 2 | core A's tail node held at its settled mean, closed through the swinging core's Z and G | 0.96 / 0.96 / 1.20 | 5.8% |

The first read the tail current at the operating point, where the tank does not swing and the
tail node sits at another V_DS, so the sum ran up to twice the transient. The second is kept.
Its residue at ff_cold is in the quadrature part. There the bias path gives +7 + j27 MHz/V at
10 MHz against the tail path's -29 - j29 MHz/V, so the sum is nearly real while the transient
is not. Only core A's tail node is held, and the bias path reaches both cores, so it is the
first place to look, but we have not shown it. The row's figures come from the second method,
and the tone check at ff_cold stays a printed miss.

## Attempts at the pushing

| attempt | change | figure (tt, dual-core) |
|---|---|---|
| 1 | servo, diode-stack references, MIM-coupled slices | -247 MHz/V worst by path |
| 2 | longer mirror for the stacks | -244 MHz/V |
| 3 | tail at L = 1 (and, kept, the filtered reference and the finer DAC) | -167 MHz/V, -211 MHz/V as kept |

These figures come from side runs with the first form of the sum. The row stays open at every
corner, with -117.9, -203.3 and -105.8 MHz/V (dual-core) and -129.9, -221.4 and -96.6 MHz/V
(fallback) at tt, ss_hot and ff_cold (CI run of commit 8444381).
