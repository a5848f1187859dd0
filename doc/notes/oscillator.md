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

## Results

The figures below come from the `osc` bench through `signoff sim signoff/aboc.toml osc --corner C
--samples 0` at each corner on the schematic, with the core of commit 56d2c35 and the bench of
commit f04494f. Core A is loaded by the real `div_cml2` on a 0.85 VDD bench rail and the real
`peak_det`, and both cores take their reference from one `bias_beta`.

The final runs of this revision (listed under the bench's CPU time below) are on the design with
the clock path's divider as merged. Codes and trims are the same, the tone check's error and the
bench's CPU time in the table are those of the final runs, and every other figure is within 2.2%
of them. The largest difference is the fallback's worst-tone pushing at ff_cold (-97.8 against
-99.4 MHz/V).

| figure | tt | ss_hot | ff_cold | budget |
|---|---|---|---|---|
| dual-core code for 4.0 GHz at park | 22 | 16 | 26 | |
| fallback code for 4.0 GHz at park | 38 | 30 | 45 | |
| dual-core band (GHz) | 3.8996 to 4.1076 | 3.8986 to 4.1079 | 3.8978 to 4.1105 | 3.9 to 4.1 |
| dual-core least overlap (MHz) | 87.1 | 70.7 | 93.0 | 1 or more |
| fallback band (GHz) | 3.8940 to 4.1171 | 3.8864 to 4.1150 | 3.8937 to 4.1129 | 3.9 to 4.1 |
| fallback least overlap (MHz) | 79.1 | 66.7 | 81.5 | 1 or more |
| largest device voltage (V) | 1.854 | 1.778 | 1.927 | 1.95 |
| mode step at the dual-core code (%) | 7.62 | 7.67 | 7.70 | trim added above 8 |
| Kvco dual-core, 0.4 / park / 1.4 V end (MHz/V) | 87.2 / 125.6 / 85.5 | 103.3 / 107.6 / 59.7 | 68.1 / 131.7 / 114.3 | within 1.5x |
| Kvco dual-core spread | 1.47 | 1.80 | 1.93 | 1.5 |
| Kvco fallback, 0.4 / park / 1.4 V end (MHz/V) | 74.5 / 115.4 / 79.7 | 92.1 / 101.9 / 59.2 | 57.2 / 115.9 / 102.5 | within 1.5x |
| Kvco fallback spread | 1.55 | 1.72 | 2.03 | 1.5 |
| trim and trimmed amplitude, dual-core (V) | 9, 1.335 | 9, 1.269 | 9, 1.382 | |
| trim and trimmed amplitude, fallback (V) | 16, 1.328 | 18, 1.230 | 16, 1.399 | |
| frequency step of one trim code, dual-core / fallback (MHz) | -6.46 / -4.68 | -1.72 / -1.23 | -8.41 / -6.39 | under 7.8 (R4-2) |
| taps 1 / 2 / 3 (V) | 0.692 / 1.025 / 1.361 | 0.677 / 1.015 / 1.353 | 0.705 / 1.036 / 1.370 | tap3 at most 1.4 at ss_hot |
| top tap mirror's V_DS less V_DSAT (V) | 0.244 | 0.119 | 0.351 | above 0 |
| supply pushing, dual-core, worst tone (MHz/V) | -119.0 | -204.5 | -118.9 | 5 |
| supply pushing, fallback, worst tone (MHz/V) | -130.8 | -222.2 | -99.4 | 5 |
| error of the pushing sum against the 10 MHz tone, dual-core (%) | 5.8 | 3.6 | 33.2 | 20 |
| power of the two cores (mW) | 16.1 | 14.8 | 18.1 | 13 (typical) |
| 50 against 200 steps a cycle (ppm) | -1155 | -1128 | -1103 | |
| CPU time of the bench (s) | 884 | 1338 | 979 | 550 |

Kvco is the slope over 0.25 V at each end of the lock window and over 0.65 to 1.15 V at park;
the spread is the largest of the three over the smallest. The trim is the one the detector's
`amp_hi` gives at park (see below), and device voltage is read at one code above it at park and
at the trim over both ends of the range. Pushing is read by path and tone frequency; the
pushing note has the method, the paths and the tone check.

### Amplitude trim

The logic raises the tail code one step at a time and keeps the code below the first at which
`amp_hi` is set. The bench does the same with the detector in the deck: a run holds one code
for 50 ns from a settled run at that code and reads `amp_hi` over the last 5 ns, and the trim
is the code that leaves it low below one that sets it. A hold is doubled while `amp_hi` still
moves, up to 200 ns. The search starts from the largest code under 0.74 VDD by amplitude,
which only guides it. The code and the trim are both taken again at the neighbouring code when
it lies nearer 4.0 GHz (DR-8).

Until this revision each run held a code and then the next, and the reading just after the
step decided only when the next code had no run of its own. Where both existed, the code's own
start decided, and at tt the two disagreed at trim 10 (low after the step, high from its own
start). Every code is now read from its own start, which gives the same trims at tt (9 and 16)
in half the detector time.

| corner | mode | code | trim | amplitude (V) | amplitude at trim + 1 (V) |
|---|---|---|---|---|---|
| tt | dual | 22 | 9 | 1.335 | 1.356 |
| tt | fallback | 38 | 16 | 1.328 | 1.345 |
| ss_hot | dual | 16 | 9 | 1.269 | 1.276 |
| ss_hot | fallback | 30 | 18 | 1.230 | 1.235 |
| ff_cold | dual | 26 | 9 | 1.382 | 1.404 |
| ff_cold | fallback | 45 | 16 | 1.399 | 1.417 |

At ss_hot the swing runs into the supply near the trip, so a code moves it by only 5 to 8 mV,
and the detector trips between the fallback's 1.230 and 1.235 V, 30 mV under 0.74 VDD. The
search by amplitude therefore starts the fallback's detector at 23, five codes high there, and
the reading walks down to 18.

### Readings against their budgets

- The range, overlap and device-voltage rows are met at all three corners. The dual-core band
  reaches 3.8996 GHz at tt, 0.4 MHz inside the row, and device voltage is 1.927 V at ff_cold.
- The mode step is 7.6 to 7.7%, under the 8% at which the fallback would need a fixed trim.
- Supply pushing misses 5 MHz/V at every corner and in both modes (open, see the pushing
  note). The static sum is -21 MHz/V at tt against -200 MHz/V on the first core, but the
  worst tone is 99 to 222 MHz/V, set by the tail's output conductance above the servo's
  bandwidth and, at ss_hot, by the tail running at 0.28 V of V_DS.
- The pushing sum agrees with the 10 MHz tone transient within 20% at tt and ss_hot. At
  ff_cold the magnitudes agree (1.19) but the phases do not, and the error is 33%.
- Kvco stays within 1.5x only in dual-core mode at tt. At ss_hot the upper end is weak and at
  ff_cold the lower end, because the taps now stay put over temperature while the varactor's
  C-V curve and the tank's common mode move. The first core's PTAT ladder moved with them
  (1.52 to 1.63x). This is open.
- One trim code moves the frequency by under 7.8 MHz except in dual-core mode at ff_cold
  (8.4 MHz), where R4-2 is missed by 0.6 MHz.
- The two cores take 16.1 mW at tt against 13 mW (18.1 mW at ff_cold), 2 mW more than the
  first core: the fixed part of the DAC and the references.
- The bench takes 884, 1338 and 979 s at tt, ss_hot and ff_cold against 550, and 20 to 30%
  more on a loaded machine (open, see the CPU time below).

### CPU time of the bench

The bench prints the CPU time of every ngspice run and the sums by kind of run at its end. The
table gives them for the whole CI run of commit 12a1244, where every bench ran side by side
("before"), and for the final runs of this revision ("after", `signoff sim signoff/aboc.toml osc
--corner C --samples 0 --out build/signoff/o_C` on the schematic, two at a time beside other
benches at a load of about 4 on 8 cores), in s with the number of runs in parentheses.

| kind of run | tt, before / after | ss_hot, before / after | ff_cold, before / after |
|---|---|---|---|
| range, 200 steps a cycle | 307 (32) / 273 (32) | 427 (40) / 388 (40) | 356 (36) / 303 (36) |
| detector holds | 219 (5) / 168 (5) | 527 (10) / 462 (10) | 259 (5) / 223 (5) |
| tone check | 173 (1) / 154 (1) | 437 (2) / 149 (1) | 175 (1) / 144 (1) |
| trim and code searches | 131 (26) / 106 (26) | 116 (26) / 102 (26) | 115 (22) / 92 (22) |
| pushing by path and transfers | 126 (18) / 95 (18) | 136 (18) / 103 (18) | 174 (18) / 115 (18) |
| of which the two transfer runs | 32 / 14 | 39 / 19 | 74 / 33 |
| other settled runs (park, gain, device voltage, mode step, detector starts) | 72 (14) / 59 (14) | 113 (21) / 97 (21) | 89 (17) / 74 (17) |
| all ngspice runs | 1027 (96) / 856 (96) | 1756 (117) / 1301 (116) | 1168 (99) / 952 (99) |
| bench (`cpu_s`) | 1049.5 / 883.7 | 1785.0 / 1338.3 | 1190.9 / 979.4 |

Part of the difference is the quieter machine. The range runs, whose decks changed only in the
vectors they keep (about 2%), read 9 to 15% less in the final runs, so we count about 10% of
every column as the machine's. Three changes were kept, and every code, trim and range end is
the same as before:

- The tone check starts from the last two windows of the detector's hold at the final trim
  (50 ns, or longer where the hold was doubled), kept as a start of its own outside the presets
  that other runs choose from. From the short park run the servo still moved the carrier by
  0.5 MHz over a tone period at ss_hot, the two periods differed by 16%, and the run was made
  again with three periods (172 s and 265 s). From the hold's end the two periods agree at every
  corner. The tone's pushing moved by +0.06%, +1.5% and -0.8% at tt, ss_hot and ff_cold, and the
  error of the sum against it from 5.4 to 3.6% at ss_hot.
- The supply-path transfers run each ac sweep over three linear points with two of the
  frequencies at its ends. Every ac command solves the operating point again, about 115
  iterations of gmin stepping, which took most of the run. The transfer file is the same to the
  printed digits (2 of 350 values differ in the sixth).
- The bench's own runs keep only the vectors their record holds (`OSC_SAVE_WRITTEN`). A 50 ns
  hold at ss_hot took 32.9 s against 36.7 s, and a range run 2% less, with identical records.
  The pump and model benches keep every vector, because the loop bench adds a vector to the
  record after the deck is written.

The bench stays above its 550 s at every corner (open). Three kinds of run take 595 s at tt and
999 s at ss_hot in the final runs, and each is set by the reading it gives:

- Detector holds. Each trim read holds 50 ns at 50 steps a cycle, 100 ns once a code has moved.
  The trims depend on the hold's start and length (see the failure notes), so a hold can only be
  shortened by a start that gives the same readings, and none that we tried does.
- Range runs. Both ends of every code between the band's edges enter the overlap or an edge, and
  each run already starts from the neighbouring code's settled state. At ss_hot 8 of the 14
  dual-core runs still run a second window. Running them 15 cycles instead of 13.2 once one had
  needed a second window cut the range to 308 s, but the high ends crept by up to 0.97 MHz over
  the walk (`dual_high_ghz` 4.10883 against 4.10786), which is more than the settling rule's
  0.5 MHz, so it was not kept.
- Tone check. Two periods of the 10 MHz tone after a 20 ns lead, 44 000 steps, are the shortest
  reading that the rule of two agreeing periods allows.

Every row figure of the final runs (the model bench at tt, `signoff sim signoff/aboc.toml model
--corner tt --samples 0 --out build/signoff/m_tt`, gave the same figures as the CI run with the
new transfers):

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| `dual_code_4g` | 22 | 16 | 26 |
| `single_code_4g` | 38 | 30 | 45 |
| `dual_trim_code` | 9 | 9 | 9 |
| `single_trim_code` | 16 | 18 | 16 |
| `dual_low_ghz` | 3.8996 | 3.8986 | 3.8977 |
| `dual_high_ghz` | 4.1076 | 4.1079 | 4.1105 |
| `dual_overlap_mhz` | 87.123 | 70.668 | 92.983 |
| `single_low_ghz` | 3.894 | 3.8864 | 3.8937 |
| `single_high_ghz` | 4.117 | 4.115 | 4.1129 |
| `single_overlap_mhz` | 79.086 | 66.66 | 81.428 |
| `vdev_max_v` | 1.8544 | 1.7781 | 1.9264 |
| `mode_step_pct` | 7.6213 | 7.6669 | 7.7042 |
| `kvco_dual_mhz_v` | 125.58 | 107.59 | 131.67 |
| `kvco_dual_low_mhz_v` | 87.236 | 103.32 | 68.123 |
| `kvco_dual_high_mhz_v` | 85.54 | 59.687 | 114.3 |
| `kvco_single_mhz_v` | 115.36 | 101.88 | 116.14 |
| `kvco_single_low_mhz_v` | 74.49 | 92.11 | 57.265 |
| `kvco_single_high_mhz_v` | 79.698 | 59.186 | 101.61 |
| `kvco_dual_spread` | 1.4681 | 1.8027 | 1.9328 |
| `kvco_single_spread` | 1.5486 | 1.7213 | 2.0281 |
| `push_dual_mhz_v` | -118.97 | -204.53 | -118.58 |
| `push_single_mhz_v` | -130.79 | -222.17 | -97.839 |
| `push_dual_tail_static_mhz_v` | -4.0781 | -7.9062 | -8.6446 |
| `push_dual_ladder_static_mhz_v` | -8.9339 | -9.6192 | -10.569 |
| `push_dual_cores_static_mhz_v` | -0.55341 | -0.835 | 2.1937 |
| `push_dual_bias_static_mhz_v` | -7.9528 | -5.5228 | -10.698 |
| `push_single_tail_static_mhz_v` | -3.9157 | -14.473 | -7.5124 |
| `push_single_ladder_static_mhz_v` | -7.6795 | -8.8122 | -8.3052 |
| `push_single_cores_static_mhz_v` | -2.1818 | 0.68741 | -1.1355 |
| `push_single_bias_static_mhz_v` | -6.8825 | -4.9481 | -8.4445 |
| `tap1_v` | 0.69155 | 0.67718 | 0.70473 |
| `tap2_v` | 1.0248 | 1.0148 | 1.0361 |
| `tap3_v` | 1.3607 | 1.3525 | 1.3696 |
| `ladder_mirror_margin_v` | 0.2442 | 0.1192 | 0.3509 |
| `push_dual_tone_mhz_v` | -62.574 | -165.7 | -52.223 |
| `push_tone_ratio` | 0.96042 | 0.96884 | 1.1881 |
| `push_tone_error_pct` | 5.7599 | 3.5573 | 33.153 |
| `trim_step_dual_mhz` | -6.4543 | -1.7232 | -8.4063 |
| `trim_step_single_mhz` | -4.6744 | -1.2262 | -6.4273 |
| `amp_dual_v` | 1.335 | 1.2686 | 1.3818 |
| `amp_single_v` | 1.3277 | 1.2298 | 1.3968 |
| `power_dual_mw` | 16.113 | 14.76 | 18.054 |
| `f50_vs_200_ppm` | -1154.9 | -1128 | -1102.9 |

### Settled runs

Every oscillator run lasts until two successive windows of five cycles agree within 0.5 MHz and
5 mV (R3-1), and fails when the next attempt would pass 30 ns. `benches/osc_lib.sh` does this
for every bench that runs the oscillator (`osc`, `pump`, `loop` and `model`), each run filling
the committed deck `benches/osc_run.sp`:

- The measurement tool's `settle` command judges each run on its last two windows. Frequency
  and amplitude are read from the last window, and power and device voltage over the last two.
- A run that has not settled is simulated again with twice the stop time, starting where the
  last attempt ended. The rule is never loosened.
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
