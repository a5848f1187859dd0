# Oscillator

The oscillator is two complementary LC cores on one four-port coil. In dual-core mode both
cores run in phase, tied by transmission gates, and each tank sees its own winding plus the
mutual term. In fallback core B's tail is off, its bank is cleared and its tank is shorted, so
its winding becomes a shorted turn that reflects a fixed -k²L into core A. The top level
`top/vco.spice` holds the coil, two `vco_core`, two `bank6`, the `mode_sw` block and the kit
logic cells that decode the controls.

## Top level

| port | function |
|---|---|
| vdd, vss | supply |
| vctrl | varactor control, 0.4 to 1.4 V lock window, park at VDD/2 |
| ib_a, ib_b | 20 uA bias current into core A and core B (sourced by the bias block) |
| t4..t0 | tail DAC code of both cores, MSB first, higher code gives more current |
| c5..c0 | bank code, MSB first, a set bit adds capacitance |
| dual | 1 for dual-core, 0 for the single-core fallback |
| ap, an | core A tank, which drives the CML divider and the peak detector |

The controls reach the blocks through `sky130_fd_sc_hd` cells on vdd:

| block input | dual = 1 | dual = 0 |
|---|---|---|
| core A en | 1 (tie cell) | 1 |
| core B en | 1 | 0 |
| mode_sw on / onb | 1 / 0 | 0 / 1 |
| mode_sw short_b | 0 | 1 |
| core A bank | c5..c0 | c5..c0 |
| core B bank | c5..c0 | all clear (and2 with dual) |
| both tails | t4..t0 | t4..t0 (core B ignores it while disabled) |

Core B carries 20 fF kit MIM caps on each tank node as dummies for the divider and peak
detector inputs on core A. The divider's clock pair (two 4 um lvt gates a side) and its wire
come to about 15 fF and the detector's coupling path to about 5 fF.

## Coil

The coil is a pi model: each winding is two coupled halves of 0.483 nH with 1.83 ohm each,
halves coupled by 0.4, every half of one winding coupled to every half of the other by 0.07, and
20 fF plus 500 ohm of substrate at each port. The inner and outer windings carry equal values,
which stands for an outer turn drawn narrower to match the inner self inductance.

| quantity at 4 GHz | value |
|---|---|
| in-phase L_eff, core A and core B | 1.501 nH, 1.501 nH |
| in-phase Q | 9.9 |
| one winding alone | 1.364 nH, Q 9.0 |
| effective coupling k | 0.10 |

We chose 1.5 nH so that about 3.5 mA a core gives the 1.33 V peak at 4 GHz. A smaller coil
needs more current for the same swing because R_p follows ωL.

## Core

| device | size | reason |
|---|---|---|
| NMOS pair (lvt) | 48/0.15 | 37 uA/um at 1.8 mA, its V_GS (about 0.74 V) sets the tank common mode |
| PMOS pair (lvt, bulk on the tail node) | 180/0.35 | Vsg near 0.66 V, leaves the tail 0.3 V at ss_hot |
| tail DAC (lvt PMOS, L = 0.5) | 40 um a step, binary to 640 um | 250 uA a step, 7.75 mA at full code |
| bias | 20 uA NMOS diode, 5x mirror, PMOS diode | the DAC mirrors 100 uA at 6 uA/um |
| enable | series NMOS in the mirror, PMOS pull-up on the tail gates | en = 0 turns every tail unit off |
| fixed tank cap | 87 fF MIM across the tank | centres the bank |

Each DAC unit's gate is steered between the PMOS diode and vdd by a pass device and a pull-up,
so there is no switch in series with the tail and no headroom is lost.

The varactor is three slices of `sky130_fd_pr__cap_var_lvt` with the wells on vctrl. The
first slice (16 fingers of 2/0.25 a side) sits on the tank, so its gate bias is the tank common
mode. The other two (16 and 24 fingers) are coupled through MIM caps of four times their
largest capacitance and biased at 0.95 V and 1.4 V through 10 kohm from a ladder fed by a
mirrored bias current. The steep parts of the three C-V curves therefore fall near vctrl 0.35,
0.7 and 1.1 V. Narrow short fingers are needed because a wide kit varactor has a Q near 1 at
4 GHz. Every node that sets tank capacitance (the tank common mode, the ladder and the bank's
off-state bias) hangs on the bias current or on ground.

## Bank

Each bit is a pair of MIM caps with an NMOS switch between them, so the switch sees only the
differential swing. Unit 0 is 25 fF a side with a 16 um switch, and units 1 to 5 are exact
binary multiples. Minimum NMOS clamps ground both switch nodes when the bit is set. In the off
state each switch node is held at its own tank node's common mode through a high-po resistor
(240 kohm for unit 0, scaled down with the unit, about 10 ns), which keeps the switch off and its junctions
reverse biased over the whole swing.

| quantity (tt, AC at 4 GHz) | value |
|---|---|
| differential step of unit 0 | 10.0 fF |
| all units on minus all off | 598 fF |
| unit 0 Q when on | 38 |
| whole bank Q when on | 49 |
| LSB near 4 GHz | about 17 MHz |

## Mode switches

The transmission gates are 48/0.15 lvt NMOS and 64/0.35 lvt PMOS. At a 0.7 V common mode
one gate reads 30 ohm, 0.21 of the 145 ohm single-ended half of the tank, and it rises above
100 ohm only near the top of the swing. The short across pb-nb and its always-off copy across
pa-na are 24/0.15 NMOS. Two minimum NMOS clamps on pb and nb close with the short, because an
idle core B otherwise has no DC level.

## Results

The figures below come from the `osc` bench (`benches/osc.sh`) on the schematic, read in the
first-cut window before the settling rule; the settled tt figures follow the table. At tt and
ff_cold the runs went through `signoff sim` (bench osc). The ss_hot run used the same script
and block files with the ss_hot corner header, outside signoff. Core A is loaded by the real
`div_cml2` and `peak_det`. In these runs each core's ib pin was fed by its own `bias_beta`,
whose ib_vco then gave 20 uA. The bias block now gives 40 uA on ib_vco for both cores, so the
bench ties ib_a and ib_b to one instance as the top level does. A check at tt (code 23, trim 17,
park) reads 4.0131 GHz and 1.297 V with 20.09 uA into each core, the same as before.

| figure | tt | ss_hot | ff_cold | budget |
|---|---|---|---|---|
| dual-core code for 4.0 GHz at park | 23 | 17 | 28 | |
| fallback code for 4.0 GHz at park | 38 | 30 | 48 | |
| dual-core band (GHz) | 3.890 to 4.111 | 3.890 to 4.121 | 3.889 to 4.106 | 3.9 to 4.1 |
| dual-core least overlap (MHz) | 66.3 | 54.1 | 79.3 | 1 or more |
| fallback band (GHz) | 3.892 to 4.114 | 3.884 to 4.114 | 3.897 to 4.109 | 3.9 to 4.1 |
| fallback least overlap (MHz) | 64.0 | 51.5 | 77.4 | 1 or more |
| largest device voltage (V) | 1.854 | 1.777 | 1.926 | 1.95 |
| mode step at the dual-core code (%) | 7.54 | 7.55 | 7.70 | trim added above 8 |
| Kvco dual-core, 0.4 / park / 1.4 V end (MHz/V) | 88.5 / 100.2 / 64.0 | 81.7 / 86.4 / 52.9 | 95.0 / 115.9 / 76.5 | within 1.5x |
| Kvco fallback, 0.4 / park / 1.4 V end (MHz/V) | 79.9 / 94.1 / 63.3 | 73.9 / 82.8 / 54.6 | 84.6 / 104.9 / 71.8 | within 1.5x |
| supply pushing dual-core (MHz/V) | -198.5 | -253.5 | -209.6 | 5 |
| supply pushing fallback (MHz/V) | -201.7 | -257.7 | -187.1 | 5 |
| trimmed amplitude dual-core (V, differential peak) | 1.297 | 1.247 | 1.390 | near 0.74 VDD |
| trimmed amplitude fallback (V) | 1.319 | 1.262 | 1.381 | near 0.74 VDD |
| power of the two cores (mW) | 14.1 | 13.3 | 16.7 | 13 (typical) |
| 50 against 200 steps a cycle (ppm) | -1159 | -1183 | -1100 | |

Kvco is the slope over 0.25 V at each end of the lock window and over 0.65 to 1.15 V at park.
Pushing is the frequency change for VDD moved 50 mV either way, with the bias block on the same
supply.

### Amplitude trim

The bench picks the largest tail code whose differential peak stays at or below 0.74 VDD
(1.332 V at tt, 1.265 V at ss_hot, 1.399 V at ff_cold). It searches first at the bank code
found with tail code 20, and the bank code is then checked against its neighbour at the new
trim (DR-8).

| corner | mode | code | trim | amplitude (V) |
|---|---|---|---|---|
| tt | dual | 23 | 17 | 1.297 |
| tt | fallback | 38 | 22 | 1.319 |
| ss_hot | dual | 17 | 17 | 1.247 |
| ss_hot | fallback | 30 | 27 | 1.262 |
| ff_cold | dual | 28 | 20 | 1.390 |
| ff_cold | fallback | 48 | 24 | 1.381 |

### Readings against their budgets

- The range, overlap and device-voltage rows are met at all three corners. The margins are
  small: the fallback band reaches 3.897 GHz at ff_cold and the device voltage is 1.926 V there.
- The mode step (DR-1) is 7.5 to 7.7% at the three corners, under the 8% at which the fallback
  would need a fixed trim on core A, so none is fitted. The fallback band closes at every corner,
  but ff_cold leaves only 3 MHz below 3.9 GHz and a step near 8% would need that trim.
- Supply pushing (DR-4) misses its 5 MHz/V budget by a factor of 40 at tt and 50 at ss_hot.
  The current of the two cores rises from 7.64 mA to 8.04 mA between 1.75 V and 1.85 V and the
  amplitude follows at about +0.34 V per volt. Stepping the tail code from 16 to 18 at a fixed
  supply moves the frequency by -390 MHz per volt of amplitude, which accounts for about three
  quarters of the reading. Holding the bias block on a fixed supply changed the tt reading only
  to -177 MHz/V, and a tail of twice the length gave -171 MHz/V, so neither the bias nor the
  tail's output resistance is the main path. The amplitude-to-frequency conversion of the core
  has to come down, or the cores need a regulated supply. The remedy is still open. The
  reading is -187 to -258 MHz/V over the corners.
- Kvco spreads 1.57x (dual-core) at tt, 1.63x at ss_hot and 1.52x at ff_cold over the lock
  window, just outside the 1.5x target. The upper end is the weak one, so the third slice needs
  more weight.
- The two cores take 14.1 mW at tt against a 13 mW budget (16.7 mW at ff_cold).
- The 50-step runs read 1160 ppm (about 4.6 MHz) low, as DR-10 predicts, so the range rows use
  200 steps.

### Settled runs

The table above was read from 1.4 to 2.65 ns after the kick. Every oscillator run now lasts until
two successive windows of five cycles agree within 0.5 MHz and 5 mV (R3-1), and fails when the
next attempt would pass 30 ns. `benches/osc_lib.sh` does this for every bench that runs the
oscillator (`osc`, `pump`, `loop` and `model`):

- The measurement tool's `settle` command judges each run on its last two windows. Frequency
  and amplitude are read from the last window, and power and device voltage over the last two.
- A run that has not settled is simulated again with twice the stop time, starting where the
  last attempt ended. The rule is never loosened.
- A run starts from the nearest settled run of the same mode on the same supply (nearest in
  code, vctrl and trim). Its slow nodes start at their settled values: each core's two ladder
  taps and tail node as they are, and the slice and bank nodes as offsets from their tank node. A bank node
  whose bit differs from that run's takes the next run whose bit matches. The tanks start at
  their settled common mode with the coil current of the settled swing, which puts the swing
  within about 0.3% of its final value in the first cycle.
- Each run also keeps the jump of every slow node between the operating point and its first
  cycle, and the next run starts that much the other way (see the failure notes).
- A run lasts 13.2 cycles of its preset's frequency in dual-core mode and 12 in fallback. The
  first cycles of a dual-core run are a few MHz fast while the cores settle against each other,
  which a start from DC cannot preset. A mode's first run, with nothing to start from, lasts
  6 ns.
- A run with the same code, mode, vctrl, trim, step and supply as an earlier one in the bench is
  taken as it is.

The code search interpolates 1/f² between the nearest codes tried on either side, from code 32,
and the trim search interpolates the swing from trim 20 (the code search's own trim) and a point
four codes towards the trip, then checks the neighbours. Both give the same codes as the binary
searches did in fewer runs. The decks use KLU, which gives the same waveforms at about 15% less
time a step.

The osc bench at tt before and after the change, both through `signoff sim signoff/aboc.toml
osc --corner tt` on the schematic:

| figure | first-cut window | settled |
|---|---|---|
| dual-core band (GHz) | 3.8898 to 4.1106 | 3.8863 to 4.1091 |
| dual-core least overlap (MHz) | 66.3 | 67.1 |
| fallback band (GHz) | 3.8922 to 4.1141 | 3.8906 to 4.1143 |
| fallback least overlap (MHz) | 64.0 | 64.8 |
| Kvco dual-core, 0.4 / park / 1.4 V end (MHz/V) | 88.5 / 100.2 / 64.0 | 90.6 / 101.2 / 61.6 |
| Kvco fallback, 0.4 / park / 1.4 V end (MHz/V) | 79.9 / 94.1 / 63.3 | 81.4 / 95.0 / 62.6 |
| trimmed amplitude dual-core / fallback (V) | 1.297 / 1.319 | 1.305 / 1.323 |
| supply pushing dual-core / fallback (MHz/V) | -198.5 / -201.7 | -200.1 / -204.0 |
| largest device voltage (V) | 1.854 | 1.854 |
| mode step (%) | 7.54 | 7.55 |
| power of the two cores (mW) | 14.1 | 14.2 |
| 50 against 200 steps a cycle (ppm) | -1158 | -1167 |

The codes and trims are unchanged. The dual-core band moved down by 3.5 MHz at its low end, and
the Kvco slope at the upper end of the window by 4%.

CPU time of the bench, user plus system of every process (the settled run's own `cpu_s` is
502 s):

| run | CPU (s) |
|---|---|
| first-cut bench, machine lightly loaded | 383 |
| first-cut bench, again just after the settled run | 455 |
| settled bench | 505 |

The same first-cut bench read 19% more CPU time on the busier machine, so we compare the last
two, taken one after the other: the settled bench takes 11% more. Each run now lasts 3.0 to
3.3 ns against 2.65 ns, and three runs were extended; the faster searches, the runs taken again
and KLU make up most of the rest. Most of the time is still in the range runs at 200 steps a
cycle (38 runs, about 9 s each).
