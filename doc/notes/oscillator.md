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
| tail DAC (lvt PMOS, L = 1) | 1240 um fixed, then 52 um a step, binary to 832 um | 3.5 mA plus 150 uA a step at tt, 8.2 mA at full code |
| replica and cascode (lvt PMOS) | 64/1 and 256/1 | the replica carries the reference at the tail's V_DS |
| level shifter (lvt PMOS) | 32/1 from the tail node | sets the cascode's gate an eighth of its current below the tail node |
| reference sinks (lvt NMOS, L = 4) | 320/4 with 1.2 kohm, 40/4 with 9.9 kohm | 180 uA and 25 uA at tt, filtered from the reference diode |
| reference mirror (lvt PMOS, L = 4) | 96/4 diode, 384/4 and 96/4 outputs | 80 uA into the tap stack, 20 uA into the reference diode |
| tap stack | std NMOS 56/1 under lvt NMOS 32/1, 5.9 kohm divider | taps near 0.69, 1.03 and 1.36 V |
| enable | series NMOS 20/0.15 below pbias, PMOS pull-up | en = 0 parks every tail gate at vdd |
| fixed tank cap | 87 fF MIM across the tank | centres the bank |

The tail's gate node pbias is servoed so that a replica, one 20th of the fixed part, carries
the reference current at the tail's own V_DS: a level shifter from the tail node sets the gate
of a cascode on the replica's drain, so the replica's drain sits at the tail node whatever VDD
does. Every tail unit then carries a fixed multiple of the reference. The gates' capacitance is
mostly to vdd, so above the servo's bandwidth they hold their V_SG. A series regulator cannot
fit, because the pair and a saturated tail already take 1.7 V of the 1.71 V at ss_hot (R3-10).

The reference current comes from long degenerated NMOS sinks whose gate is a diode fed by a
mirror of ib, through 50 kohm into their 11 pF of gate (300 kHz). The diode's V_GS moves with
the logarithm of its current, so the reference follows neither VDD nor most of ib's own supply
sensitivity, and its CTAT V_GS against the sink's roughly offsets the resistor's corner spread
(180, 175 and 195 uA at tt, ss_hot and ff_cold).

Each DAC unit's gate is steered between pbias and vdd by a pass device and a pull-up, so there
is no switch in series with the tail and no headroom is lost. The pass devices scale with their
units.

The varactor is three slices of `sky130_fd_pr__cap_var_lvt` with the wells on vctrl, 12, 12
and 40 fingers of 2/0.25 a side. Every slice is coupled through MIM caps of four times its
largest capacitance and biased through 5.6 kohm from its own tap of a stack of two NMOS diodes
(tap1 and tap3) with a divider for tap2. The steep parts of the three C-V curves fall near
vctrl 0.45, 0.8 and 1.1 V. The upper slice carries the most fingers because tap3 must stay
under 1.4 V at 1.71 V and 125 C, which keeps its steep part below the window's upper end.
Narrow short fingers are needed because a wide kit varactor has a Q near 1 at 4 GHz. Every
node that sets tank capacitance hangs on the tank common mode (the pair and the bank's
off-state bias), on the tap stack or on ground.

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

The gates of the transmission gates couple the tanks' common-mode swing onto their lines, about
0.2 pF on `onb` and 0.15 pF on `on` at twice the oscillation frequency, and the decode cells that
drive the lines cannot hold them at that frequency. Each line therefore carries a 2 pF MIM to
the rail it sits at in dual-core mode, `on` to vdd and `onb` to vss, which keeps `onb` within
0.03 V of vss and `on` within 5 mV of VDD at ff_cold.

## Results

The figures below come from the final runs of this revision, the `osc` bench of commit c35ca09
through `signoff sim signoff/aboc.toml osc --corner C --samples 0` at each corner on the
schematic, on the design of commit 239a553. Core A is loaded by the real `div_cml2` on a
0.85 VDD bench rail and the real `peak_det`, and both cores take their reference from one
`bias_beta`. Every figure but the range's is the same to every printed digit as the bench of
commit 239a553 gives, run on the same day; the range figures moved by up to 0.61 MHz (Oscillator
failures, section Bench CPU time).

| figure | tt | ss_hot | ff_cold | budget |
|---|---|---|---|---|
| dual-core code for 4.0 GHz at park | 22 | 16 | 26 | |
| fallback code for 4.0 GHz at park | 38 | 30 | 46 | |
| dual-core band (GHz) | 3.8934 to 4.1167 | 3.8987 to 4.1089 | 3.8897 to 4.1006 | 3.9 to 4.1 |
| dual-core least overlap (MHz) | 85.7 | 71.4 | 91.7 | 1 or more |
| fallback band (GHz) | 3.8942 to 4.1170 | 3.8868 to 4.1155 | 3.8942 to 4.1132 | 3.9 to 4.1 |
| fallback least overlap (MHz) | 79.1 | 66.7 | 81.5 | 1 or more |
| largest device voltage (V), the node pairs then listed | 1.854 | 1.778 | 1.926 | 1.95 |
| mode step at the dual-core code (%) | 7.61 | 7.67 | 7.72 | trim added above 8 |
| Kvco dual-core, 0.4 / park / 1.4 V end (MHz/V) | 86.3 / 124.1 / 83.7 | 103.4 / 107.9 / 59.8 | 67.0 / 131.5 / 112.0 | within 1.5x |
| Kvco dual-core spread | 1.48 | 1.81 | 1.96 | 1.5 |
| Kvco fallback, 0.4 / park / 1.4 V end (MHz/V) | 74.6 / 115.6 / 80.1 | 91.9 / 102.4 / 59.1 | 56.7 / 115.2 / 102.5 | within 1.5x |
| Kvco fallback spread | 1.55 | 1.73 | 2.03 | 1.5 |
| trim and trimmed amplitude, dual-core (V) | 10, 1.350 | 9, 1.262 | 10, 1.398 | |
| trim and trimmed amplitude, fallback (V) | 16, 1.322 | 18, 1.220 | 16, 1.388 | |
| frequency step of one trim code, dual-core / fallback (MHz) | -6.52 / -4.77 | -1.81 / -1.26 | -8.88 / -6.41 | under 7.8 (R4-2) |
| taps 1 / 2 / 3 (V) | 0.691 / 1.024 / 1.360 | 0.677 / 1.015 / 1.352 | 0.704 / 1.034 / 1.367 | tap3 at most 1.4 at ss_hot |
| top tap mirror's V_DS less V_DSAT (V) | 0.245 | 0.119 | 0.353 | above 0 |
| supply pushing, dual-core, worst tone (MHz/V) | -117.9 | -203.3 | -105.8 | 5 |
| supply pushing, fallback, worst tone (MHz/V) | -129.9 | -221.4 | -96.6 | 5 |
| error of the pushing sum against the 10 MHz tone, dual-core (%) | 4.7 | 3.2 | 5.9 | 20 |
| power of the two cores (mW) | 16.5 | 14.8 | 18.5 | 13 (typical) |
| 50 against 200 steps a cycle (ppm) | -862 | -877 | -694 | |
| CPU time of the bench (s) | 929 | 1338 | 1004 | 550 |

Kvco is the slope over 0.25 V at each end of the lock window and over 0.65 to 1.15 V at park;
the spread is the largest of the three over the smallest. The trim is the one the detector's
`amp_hi` gives at park (see below), and device voltage is read at one code above it at park and
at the trim over both ends of the range. Pushing is read by path and tone frequency; the
pushing note has the method, the paths and the tone check.

### Device voltage

The bench reads device voltage over every terminal pair of every MOSFET of the oscillator level
(gate to bulk included, the mode switches and bank switches among them) and over each varactor
from gate to well and from well to substrate, besides the node pairs across the tanks and MIM
couplings that it listed before. The devices are found by walking the deck's `xvco` down through
the cells, so a device added to a cell enters the figure without a change to the bench. The
largest voltage over the settled windows is taken in three runs of each mode at 200 steps a
cycle: one trim code above the final trim at park, and the final trim at vctrl 0.4 and 1.4 V.
The figures are from the whole CI run of commit c1d3891 on the schematic.

| mode | tt | ss_hot | ff_cold | limit |
|---|---|---|---|---|
| dual-core (V) | 1.823 | 1.732 | 1.920 | 1.95 |
| fallback (V) | 1.855 | 1.779 | 1.927 | 1.95 |

In dual-core mode the largest voltage is from the gate of the mode switch's PMOS (`xtpp`) to its
well, with `onb` near vss and the well at VDD, at tt and ff_cold, and from the gate of bank
switch 4 (its code line `ca4`, at VDD) to its bulk at ss_hot. In the fallback it is across the core-B short (`xsb`), from its gate line
to `bn`. The `device_voltage_dual` row holds the dual-core figure and `device_voltage` the
larger of the two modes.

### Range at 200 steps a cycle

The range rows are read at 200 steps a cycle (DR-10), and the 4.0 GHz code's own ends run
first, from the gain runs at 0.4 and 1.4 V. They give the 50/200 ratio at both ends of vctrl,
and the 50/200 figure at 0.4 V. The other codes are walked at 50 steps, down until the top of a
code's reach passes 4.1 GHz and up until its bottom passes 3.9 GHz, and each end is estimated
at 200 steps from the ratio at the same vctrl, scaled with the square of the frequency as the
trapezoidal rule's error is. The margin is a quarter of the larger 50/200 shift at the code's
own ends (0.68 to 1.03 MHz over the corners and modes). An end runs at 200 steps

- where its estimate lies within the margin of the band's edge, so the end code of each side
  is the first whose 200-step run passes the edge, and
- for both ends of a pair whose estimated overlap, less the margin of each end not yet run at
  200 steps, could lie under the least overlap read at 200 steps.

Every range figure therefore comes from 200-step runs, and every other pair overlaps by more
than the least. The estimates fell within 0.66 MHz of the 200-step runs (0.22 MHz at tt). At tt
this runs 18 ends at 200 steps and 30 walk runs at 50 steps, where every code's two ends ran at
200 steps before (34 runs).

### Amplitude trim

The logic raises the tail code one step at a time and keeps the code below the first at which
`amp_hi` is set. The bench does the same with the detector in the deck: a run holds one code
for 50 ns from a settled run at that code and reads `amp_hi` over the last 5 ns, and the trim
is the code that leaves it low below one that sets it. While `amp_hi` still moves, the run
pauses at the hold's end and goes on in the same run to twice the hold, up to 200 ns, and later
codes keep the longer hold. The search starts from the largest code under 0.74 VDD by
amplitude, which only guides it; in dual-core mode, where the detector trips at or above
0.74 VDD at every corner, it starts one code above that. The code and the trim are both taken
again at the neighbouring code when it lies nearer 4.0 GHz (DR-8). Every code is read from its
own settled start, because a code held just after a step has had less time to decide.

| corner | mode | code | trim | amplitude (V) | amplitude at trim + 1 (V) |
|---|---|---|---|---|---|
| tt | dual | 22 | 10 | 1.350 | 1.369 |
| tt | fallback | 38 | 16 | 1.322 | 1.339 |
| ss_hot | dual | 16 | 9 | 1.262 | 1.269 |
| ss_hot | fallback | 30 | 18 | 1.220 | 1.225 |
| ff_cold | dual | 26 | 10 | 1.398 | 1.418 |
| ff_cold | fallback | 46 | 16 | 1.388 | 1.407 |

At ss_hot the swing runs into the supply near the trip, so a code moves it by only 5 to 8 mV,
and the detector trips between the fallback's 1.220 and 1.225 V, 40 mV under 0.74 VDD. The
search by amplitude therefore starts the fallback's detector at 23, five codes high there.
Trim 22 still moves at 50 ns, so 22 to 18 are held 100 ns, and the reading walks down to 18.

### Readings against their budgets

- The range, overlap and device-voltage rows are met at all three corners. The dual-core band
  reaches 3.8987 GHz at ss_hot, 1.3 MHz inside the row, and 4.1006 GHz at ff_cold, 0.6 MHz
  inside, and device voltage is 1.926 V at ff_cold.
- The mode step is 7.6 to 7.7%, under the 8% at which the fallback would need a fixed trim.
- Supply pushing misses 5 MHz/V at every corner and in both modes (open, see the pushing
  note). The static sum is about -21 MHz/V at tt, but the worst tone is 97 to 221 MHz/V, set by
  the tail's output conductance above the servo's bandwidth and, at ss_hot, by the tail running
  at 0.28 V of V_DS.
- The pushing sum agrees with the 10 MHz tone transient within 4.7%, 3.2% and 5.9% at tt,
  ss_hot and ff_cold, inside the 20% it must be confirmed to.
- Kvco stays within 1.5x only in dual-core mode at tt. At ss_hot the upper end is weak and at
  ff_cold the lower end, because the taps stay put over temperature while the varactor's C-V
  curve and the tank's common mode move. This is open.
- One trim code moves the frequency by under 7.8 MHz except in dual-core mode at ff_cold
  (8.9 MHz), where R4-2 is missed by 1.1 MHz.
- The two cores take 16.5 mW at tt against 13 mW (18.5 mW at ff_cold): the fixed part of the
  DAC and the references.
- The bench takes 929, 1338 and 1004 s at tt, ss_hot and ff_cold against 550 (open, see the CPU
  time below).

### CPU time of the bench

The two modes run side by side, each in a lane of its own (a background shell with its own CPU
by stage), and after its detector stage each mode runs three lanes: the supply-path runs, the
tone check's transient (dual-core only) and the tuning runs (gain, range, device voltage). The
path runs keep presets of their own and the tone check starts from the detector's hold, so no
lane takes a preset from another, and each runs the decks it ran in order before. The device list and the netlist copies that both read are written first, and the mode
step, which starts from the fallback's presets at the dual-core code, follows once both end.
The bench prints its CPU time by stage, summed over the lanes, and the CPU time and time points of every ngspice run
with their sums by kind of run. The time points are the better measure of the work, because the
CPU time of one and the same run moves by up to a third on a shared machine. The final runs, in
s with the time points in thousands:

| stage | tt | ss_hot | ff_cold |
|---|---|---|---|
| code and trim | 103 (22.1) | 118 (23.5) | 110 (20.2) |
| detector | 199 (50.7) | 495 (132.5) | 156 (40.0) |
| gain | 42 (7.8) | 37 (7.7) | 30 (5.2) |
| pushing | 112 (19.3) | 102 (19.3) | 136 (19.3) |
| tone check | 166 (44.0) | 216 (44.0) | 234 (44.0) |
| range | 281 (64.9) | 331 (69.0) | 309 (56.3) |
| device voltage | 23 (6.1) | 30 (6.1) | 26 (6.1) |
| mode step | 3 (0.6) | 9 (1.7) | 4 (0.6) |
| bench (`cpu_s`) | 929 (215.5) | 1338 (304.0) | 1004 (191.7) |

Against the bench of commit 239a553 the time points fell by 17 to 19% and the CPU time by 13 to
25%: the detector's holds and the tone check go on in the same run instead of starting again,
the range is walked at 50 steps with 200-step runs only for the ends that enter a row, and the
range and device-voltage runs go on by a window until they settle. The failure notes have the
table before and after, the attempts and what holds the rest: the tone check, the detector's
holds, the supply-path runs and the runs that give the other figures take 150 000 time points
at tt before any range run, 70% of the bench.

Every figure of the final runs:

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| `dual_code_4g` | 22 | 16 | 26 |
| `single_code_4g` | 38 | 30 | 46 |
| `dual_trim_code` | 10 | 9 | 10 |
| `single_trim_code` | 16 | 18 | 16 |
| `dual_low_ghz` | 3.89339 | 3.89868 | 3.88975 |
| `dual_high_ghz` | 4.11673 | 4.10886 | 4.10058 |
| `dual_overlap_mhz` | 85.6689 | 71.3916 | 91.7168 |
| `single_low_ghz` | 3.89422 | 3.88682 | 3.89421 |
| `single_high_ghz` | 4.11703 | 4.11551 | 4.11319 |
| `single_overlap_mhz` | 79.1138 | 66.6722 | 81.5321 |
| `vdev_max_v` | 1.8543 | 1.7778 | 1.9263 |
| `mode_step_pct` | 7.61284 | 7.66786 | 7.7246 |
| `kvco_dual_mhz_v` | 124.093 | 107.937 | 131.524 |
| `kvco_dual_low_mhz_v` | 86.332 | 103.439 | 67.0247 |
| `kvco_dual_high_mhz_v` | 83.6537 | 59.7633 | 112.027 |
| `kvco_single_mhz_v` | 115.622 | 102.429 | 115.209 |
| `kvco_single_low_mhz_v` | 74.5928 | 91.9092 | 56.6663 |
| `kvco_single_high_mhz_v` | 80.0703 | 59.0938 | 102.53 |
| `kvco_dual_spread` | 1.48341 | 1.80607 | 1.96232 |
| `kvco_single_spread` | 1.55004 | 1.73333 | 2.03311 |
| `push_dual_mhz_v` | -117.9 | -203.283 | -105.794 |
| `push_single_mhz_v` | -129.944 | -221.371 | -96.5814 |
| `push_dual_tail_static_mhz_v` | -5.37184 | -7.12795 | -8.43438 |
| `push_dual_ladder_static_mhz_v` | -7.90366 | -9.86583 | -9.75137 |
| `push_dual_cores_static_mhz_v` | -0.984527 | -0.659877 | 1.17107 |
| `push_dual_bias_static_mhz_v` | -7.05197 | -5.56949 | -9.90229 |
| `push_single_tail_static_mhz_v` | -3.3281 | -11.8645 | -7.02626 |
| `push_single_ladder_static_mhz_v` | -7.60593 | -8.55891 | -8.18728 |
| `push_single_cores_static_mhz_v` | -2.19698 | 0.394621 | -1.10021 |
| `push_single_bias_static_mhz_v` | -6.80372 | -4.8441 | -8.32491 |
| `tap1_v` | 0.691203371 | 0.67714821 | 0.703946823 |
| `tap2_v` | 1.02380503 | 1.01469716 | 1.03360702 |
| `tap3_v` | 1.36008751 | 1.35241905 | 1.36734348 |
| `ladder_mirror_margin_v` | 0.2448 | 0.1193 | 0.3531 |
| `push_dual_tone_mhz_v` | -70.3044 | -163.811 | -54.6563 |
| `push_tone_ratio` | 1.04751 | 0.972573 | 1.03138 |
| `push_tone_error_pct` | 4.73127 | 3.15143 | 5.90787 |
| `trim_step_dual_mhz` | -6.51993 | -1.81283 | -8.87762 |
| `trim_step_single_mhz` | -4.7663 | -1.25973 | -6.4123 |
| `amp_dual_v` | 1.35007179 | 1.26151316 | 1.39758391 |
| `amp_single_v` | 1.32204055 | 1.21988859 | 1.38849761 |
| `power_dual_mw` | 16.4842 | 14.7757 | 18.5294 |
| `f50_vs_200_ppm` | -862.341 | -877.048 | -694.068 |

### Settled runs

Every oscillator run lasts until two successive windows of five cycles agree within 0.5 MHz and
5 mV (R3-1), and fails when the next attempt would pass 30 ns. `benches/osc_lib.sh` does this
for every bench that runs the oscillator (`osc`, `pump`, `loop` and `model`), each run filling
the committed deck `benches/osc_run.sp`:

- The measurement tool's `settle` command judges each run on its last two windows. Frequency
  and amplitude are read from the last window, and power and device voltage over the last two.
- A run that has not settled is simulated again with twice the stop time, starting where the
  last attempt ended. The rule is never loosened.
- In the osc bench the range runs other than the 4.0 GHz code's own ends, and the
  device-voltage run, go on instead: the run pauses at its stop and after each further window of
  five nominal cycles, and ends at the first pause where the rule passes. At each pause ngspice
  writes the record so far and calls `osc_verdict.sh` (written into the run folder), which
  judges it with the measurement tool and answers through a raw file of one point, because the
  control language cannot read the tool's output. The detector's hold and the tone check pause
  the same way. ngspice logs "simulation interrupted" at each pause, and the bench takes those
  lines out of the log check only when their number equals the pauses that the deck echoed.
- A run starts from the nearest settled run of the same mode on the same supply (nearest in
  code, vctrl and trim). Its slow nodes start at their settled values: each core's three taps,
  reference diode, tail node and servo nodes as they are, and the slice and bank nodes as
  offsets from their tank node. A bank node
  whose bit differs from that run's takes the next run whose bit matches. The tanks start at
  their settled common mode with the coil current of the settled swing, which puts the swing
  within about 0.3% of its final value in the first cycle.
- Each run also keeps the jump of every slow node between the operating point and its first
  cycle, and the next run starts that much the other way (see the failure notes).
- A run lasts 13.2 cycles of its preset's frequency in dual-core mode and 12 in fallback. The
  first cycles of a dual-core run are a few MHz fast while the cores settle against each other,
  which a start from DC cannot preset. A mode's first run, with nothing to start from, lasts
  6 ns and starts from a kick of 20 mV either side of 0.7 V on each tank; a kick that stalls
  the time step in its first steps is tried again about 0.6 V and at 40 mV.
- A run with the same code, mode, vctrl, trim, step and supply as an earlier one in the bench is
  taken as it is.

The code search interpolates 1/f² between the nearest codes tried on either side, from code 32,
and the trim search interpolates the swing from the code search's own trim (10 with the present
DAC) and a point four codes towards the trip, then checks the neighbours. Both give the same codes as the binary
searches did in fewer runs. The decks use KLU, which gives the same waveforms at about 15% less
time a step.

The first core's osc bench at tt before and after the rule, both through `signoff sim
signoff/aboc.toml osc --corner tt` on the schematic:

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
