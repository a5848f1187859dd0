# PFD, charge pump and loop filter

## Design

The PFD is the usual three-state detector built from two `sky130_fd_sc_hd__dfrtp_1`
flip-flops with D tied high through a `conb_1`. A `nand2_1` of the two Q outputs drives
the shared `RESET_B`. With the nand alone the flip-flops rang for the whole high half of
the clock, because the reset was released before the master latch had cleared. Two
NMOS keepers on `reset_b`, driven by an `and2_1` of the Q outputs and a `buf_1` after it,
now hold the reset about two gate delays longer. They add nothing to the falling edge,
so the up/dn overlap is still the nand delay plus the flip-flop's reset-to-Q time. Each
Q drives two `inv_2` stages, which give `upb`/`up` and `dnb`/`dn`.

Each of `ref` and `fb` reaches its clock pin through four inverters of our own. In the loop
`ref` comes from a kit `inv_4` (34 ps from 10 to 90% at tt) and `fb` from the level shifter
(79 ps), and the flip-flop's clock-to-Q follows its own clock edge. Straight on the pins the `fb`
flip-flop answered 11.6 ps later than the `ref` flip-flop for the same pin time, which the pump
bench cannot see, because both of its inputs come through a kit `inv_1`. The first inverter has a
3 um NMOS against a 0.42 um PMOS, so it switches early on the rising edge, where a slow edge gains
about as much as the stage's own delay loses. The two drives then reach the clock pins 0.8, 2.0 and
-1.0 ps apart at tt, ss_hot and ff_cold (scratch deck, each chain loaded by a flip-flop,
schematic), against 9.7, 13.0 and 6.5 ps with a minimum first stage. The reset path is still the
kit loop, so the reset pulse still spreads with the kit flip-flop's reset-to-Q (Pump and PFD
failures, section Reset pulse).

The `late` output tells the lock detector of the logic whether the last up or dn pulse
was long. A `dfxtp_1` samples `up` at the end of a five-cell chain from `ref`, a second
samples `dn` at the end of the same chain from `fb`, and an `or2_1` of the two drives
`late`. Each edge rewrites its flip-flop, so `late` holds the verdict on the last cycle
until the next one. The end of the up pulse moves with the flip-flop's clock-to-Q and
reset path, which stretch about 1.4 times from tt to ss_hot, while a `dlygate4sd3_1`
(long-channel middle stages) stays between 0.28 and 0.39 ns at every corner. The chain
therefore mixes the two kinds: two `dlygate4sd3_1`, two `clkdlybuf4s50_1` and one
`dlymetal6s6s_1`. A `dlygate4sd3_1` on `upb` and one on `dnb` balance the D pins on `up`
and `dn`, because those pins alone shortened the reset pulse by 3.4 ps at tt.

| corner | pulse width at which `late` changes (ps) | phase error at which it changes (ns) |
|---|---|---|
| tt | 1279 | about 1.04 |
| ss_hot | 1283 | about 0.94 |
| ff_cold | 963 | about 0.79 |

The pulse widths come from a ramp of the error from 0.5 to 1.3 ns in 50 ps steps, run once
with the pump bench's drive outside signoff (schematic), as the mean of the up and dn sides,
which differ by 7 ps at most. The ramp is no longer part of the pump bench, because it cost
70 s of every one of the bench's thirteen runs. The model bench reads the same threshold from
its own PFD run as `late_s` (1.31, 1.32 and 0.94 ns at tt, ss_hot and ff_cold). The phase error is that width less the reset
overlap of the lagging side in the same run. The sample is taken about 1.7 ns after the
ref edge at tt, later than the 1 ns of the ABOC architecture (Blocks), because an up pulse of a 0.5 ns error
already lasts until 1.16 ns after the edge. The event-driven model takes that pulse width
as its sample delay, since it starts the up pulse at the ref edge itself.

The pump steers a PMOS source and an NMOS sink between `vctrl` and a dummy node. Every
current is mirrored from the NMOS diode on `ib`, which takes the 10 uA `ib_cp` output of
the beta-multiplier bias. The sinks are long devices (L = 4 um) and the sources L = 2 um.
No cascode fits at `vctrl` = 1.35 V with a 1.71 V supply. Every mirror device, the diodes and
the feed included, has a switch of the same density in its source so that the switch drop does
not skew the ratio, and every one of these switches is tied on. No state of the pump switches a
mirror source or changes the load on a mirror gate. The current setting steers segments 1 and 2
at their drains instead: each has a pair of small switches, one to `sp` (or `sn`) and one to the
dummy node, driven by `isel0` or `isel1` and its complement. An unselected segment keeps its
current and sends it into the dummy node, where its source and sink halves cancel.

| isel1 isel0 | segments on | Icp at tt (uA) |
|---|---|---|
| 0 0 | base | 100 |
| 0 1 | base, isel0 | 150 |
| 1 0 | base, isel1 | 200 |
| 1 1 | all | 250 |

Three loops decide whether the pump's charge follows the phase error over the lock window:

- The steering pairs are driven make-before-break. Each pair has a cross-coupled latch
  of an `a21oi_4` on the main switch's side and a `nand3_4` on the dummy side, and the
  four PFD outputs each go to one latch input. The sink gates are taken from the latch
  outputs, and the source gates through an `inv_2` each. One switch of every pair is
  therefore fully on while the other moves, so `sp` and `sn` never float during an edge.
- The dummy node is held by a five-transistor buffer with a 400 uA tail (lvt NMOS pair
  160 um wide, PMOS mirror 240 um wide). While one switch is held on, the dummy node
  carries the whole segment current of the other side, up to 280 uA at isel 11 at ss_hot.
  The buffer alone sits 25 mV above `vctrl` at 0.45 V and 37 mV below it at 1.35 V, and
  `sp` and `sn` carry 250 to 280 fF, so it left up to 9 fC a cycle at equal phase. Its
  input is therefore `vref`, not `vctrl`. A trim loop (a symmetric transconductor of 2 uA with
  lvt loads and long output mirrors) integrates `vctrl` minus the dummy node onto a 5 pF MIM
  plate whose other side is `vctrl`. `vref` follows every fast move of `vctrl` through the
  plate and holds the buffer's offset as a stored voltage, so the dummy node sits within about
  3 mV of `vctrl` over the window while still following a pulse's step of `vctrl`.
- A current servo matches the source to the sink at the output voltage. A tenth-size replica
  of one source and one sink segment, each through a switch held on, meets at `rep`. A second
  transconductor (2 uA) compares `rep` with `vctrl` and adds 0 to 2 uA into the source
  diode's node, which the 10% wider feed otherwise draws from the diode, so it can move the
  source current by about 10% either way. All segments share `pg` and `ib`, so one replica
  matches every setting. `rep` carries a 4 pF plate to `vctrl`, which makes the loop cross
  over near 500 kHz, under the pole of `pg` (10 pF of segment gates on the diode, near
  1.6 MHz). The plate goes to `vctrl` rather than to ground because `vctrl` is the servo's
  other input: with both switches held on, the pump's own mismatch moves `vctrl` about 20
  times faster than the replica's moves `rep`, and with the plate to ground the servo ran
  `vctrl` away. Tied to `vctrl`, `rep` follows it and the servo sees only their slow difference.

Both transconductors take their tails from a weak-inversion bias (`nb`, 4 uA from the source
mirror), so their pairs keep some headroom at 0.45 V, and their lvt loads keep the pair drains
above a 1.35 V input. The trim loop is kept slow on purpose: with an 8 uA tail it settled in
10 ns but put 0.46 pF on `vctrl` at 10 MHz, against 0.25 pF at 2 uA.

The source switches are 30 um wide and the source segment switches 12 and 24 um, so that the
source mirror keeps its headroom at `vctrl` 1.4 V with 280 uA at ss_hot.

The buffer's tail is a short device (L = 1 um, 170 um wide, about 390 uA at tt). It
sits in triode, so its gate-drain capacitance couples `vctrl` into `ib`. At L = 4 um that
coupling pulled `ib` down by 15 mV for hundreds of ns whenever `vctrl` moved by 0.2 V, and
L = 1 um gives the same current with a ninth of the gate area.

`park` = 1 or `en` = 0 drops the internal run signal. The latches then hold both main
switches off and both dummy switches on, whatever the PFD does, so the source and sink
currents keep flowing through the dummy node and `sp` and `sn` stay near their running
voltages. `park` alone closes an lvt transmission gate from `vctrl` to a 40 kohm +
40 kohm `res_high_po` divider of VDD, and the divider's foot switch is on only while
parked. The mirrors, the feed, the buffer, both loops and every segment run in every state.

The filter is R in series with C1, and C2 from `vctrl` to ground. R is one segment of
the bias resistor's geometry (`res_high_po_0p35`, 16.1 um, 17 kohm), so that the
product Icp*R follows absolute temperature only. C1 is a stacked pair of MIM plates. C2 is
small because the cores and the pump already put about 1 pF on `vctrl`.

| element | value at tt | device |
|---|---|---|
| R | 17.0 kohm | res_high_po_0p35, l = 16.1 um |
| C1 | 27.7 pF | cap_mim_m3_1 under cap_mim_m3_2, 83 x 83 um each |
| C2 | 0.21 pF | cap_mim_m3_1, 10 x 10 um |

| block | own devices | kit cells |
|---|---|---|
| pfd | 18 MOS | 25 cells, 246 MOS (two dfrtp_1 of 28 each, two dfxtp_1 of 24 each) |
| cp | 62 MOS, 2 resistors, 3 MIM plates | 15 cells, 144 MOS |
| lpf | 1 resistor, 3 MIM plates | none |

## Loop arithmetic

We take N = 32, fref = 125 MHz and a unity-gain frequency of 1.7 MHz. The filter was
sized for a dual-core Kvco of 100 MHz/V. The pump bench measured 93 MHz/V below park and
80 MHz/V above it at tt (dual-core).

- Icp*R = 2*pi*N*fc/Kvco = 3.42 V. With R = 17 kohm this gives Icp = 200 uA (isel 10).
- The zero sits at fc/5 = 340 kHz, so C1 = 1/(2*pi*R*340 kHz) = 27.5 pF.
- C1/(C2 + C_vctrl) must stay at 20 or more, counting the measured `vctrl` load. At ff_cold,
  where the MIM plates are 11% low and the cores' load is largest, the margin is the smallest
  (see Results).
- The pole of R with C2 + C_vctrl sits near 8 MHz at tt, about 4.8 times fc.

When the oscillator's Kvco moves, isel is moved first (the four codes span 2.5x). If no
code fits, R is scaled by 100 MHz/V over the measured Kvco and C1 by the inverse, so that
R*C1 and the zero stay put.

## Bench

The `pump` bench (benches/pump.sh) runs these committed decks, all on the schematic, at
`vctrl` 0.45, 0.9 and 1.35 V and every current setting the register can choose:

- `pump_dc.sp` holds `vctrl` through a small kit resistor and sweeps it in 0.1 V steps at
  each setting, run once with up held on (0.2 to 1.4 V) and once with dn (0.4 to 1.6 V), each
  read at its own pin voltage. `mismatch_max_pct` is the largest |Iup - Idn| over their mean
  from 0.4 to 1.4 V over all settings. Every point needs gmin stepping, so the deck sets
  `noopiter` to skip the plain Newton pass that fails first.
- `pump_ac.sp` reads the capacitance on `vctrl` at 10 MHz with the pump idle and both
  oscillator cores on it, and with the pump alone, and R, C1 and C2 of the filter at the
  zero. `filter_ratio` is C1/(C2 + C_vctrl). The operating point starts from `.nodeset`
  values at every varactor slice, because a first Newton step far from them throws the kit
  varactor's cosh out of range. It is taken from a transient twice, after 10 us and after
  20 us, and the bench stops unless both loads read the same within 0.1%.
- The oscillator runs at the code nearest 4.0 GHz at park and at `vctrl` 0.35 and 1.45 V.
  0.45 V takes the slope below park as its Kvco, 1.35 V the slope above it and 0.9 V the larger
  of the two.
- `pump_phase.sp` runs once for each window point and setting, because a setting changed
  inside a run left the slow loops moving for hundreds of ns. The PFD and the pump work into a
  20 pF plate tied to the point through about 0.2 kohm. Each step holds an fb error for three
  reference cycles, and the charge of each of the last two (the mean pump current over the
  cycle around its edge) must agree within 0.2 fC or 2%, or the bench stops. The first cycle
  of a run carries the start from the operating point and is never read. A run ends 0.5 ns
  after its last window or `late` reading. Every run reads equal phase, isel 00 and 11 also +-0.1 ns. At 0.9 V and isel 10 the
  run goes on through +-0.3 and +-0.005 ns, and then through the late flag's +-1.5 and
  +-0.5 ns, each held for one cycle, where `late` is read 5.5 ns after the reference edge.
  Every edge rewrites the flag's sampling flip-flops, so one cycle gives the verdict.
- From the equal-phase steps: `q_zero_fc`, the reset pulse (the up pulse width) and the
  up/dn skew, each printed at both of its extremes so that every row sees the worst over
  the window. From the +-0.1 ns steps and the table: `pfd_gain_err_pct`, the worst
  departure from Icp times the error. `dz_gain_ratio` is the gain over +-5 ps over the
  slope over +-300 ps at 0.9 V and isel 10.
- The spur is taken from the same equal-phase steps. The pump current's 125 MHz amplitude
  over one cycle (`aboc_meas tone`), plus twice the charge at equal phase times fref (the
  most the static offset's own pulse can add), drives the impedance of C2 + C_vctrl in
  parallel with R and C1 at 125 MHz. The spur is 20*log10(Kvco*A/(2*fref)) with that
  point's Kvco, and each mode's figure is the worst over the window and the settings.
- The start stage runs `pump_start.sp` and `pump_first.sp` (see Start).

A mismatch sample (the header sets `MC_MM_SWITCH=1`) is judged on the dual-core spur alone,
so it runs only the loads, the dual-core oscillator points and one equal-phase run at each
window point at the dual-core setting.

Design runs must use `--samples 0`, because the ten-sample spur row would otherwise start
ten copies.

## Results

Bench `pump` through `signoff sim signoff/aboc.toml pump --corner CORNER --samples 0` at commit
baceb93 (schematic, the bias block feeding `ib`, PFD with its own input stages, the oscillator
with its replica-servoed tail and MIM-coupled varactor slices). The tt column is the nominal run
of `--samples 10 -j 2`. Each figure is the worst over `vctrl` 0.45, 0.9 and 1.35 V and the four
settings unless the row says otherwise.

| figure | tt | ss_hot | ff_cold | limit or budget |
|---|---|---|---|---|
| q_zero_fc, lowest | -1.77 (1.35 V, 00) | -2.02 (1.35 V, 00) | -1.61 (1.35 V, 00) | -1 |
| q_zero_fc, highest | 0.72 (1.35 V, 11) | 2.31 (1.35 V, 11) | 0.33 (1.35 V, 11) | 1 |
| mismatch_max_pct | 0.47 | 1.63 | 0.80 | 3 |
| pfd_reset_ps | 254.8 to 254.9 | 362.2 | 187.5 | 150 to 250 |
| pfd_skew_ps | -0.61 | -0.95 | -0.40 | 10 |
| pfd_gain_err_pct | 23.7 | 24.5 | 29.5 | about 10 |
| dz_gain_ratio (0.9 V, 10) | 0.92 | 0.74 | 2.10 | near 1 |
| late_long, late_short | 1, 0 | 1, 0 | 1, 0 | 1, 0 |
| filter_ratio | 19.5 | 24.5 | 15.3 | 20 |
| cvctrl_pf (cores and pump) | 1.210 | 1.020 | 1.421 | |
| cvctrl_pump_pf | 0.263 | 0.268 | 0.267 | |
| icp_up_ua, icp_dn_ua (0.9 V, 10) | 201.0, 200.9 | 224.7, 224.8 | 189.7, 189.1 | |
| icp_r_v | 3.41 | 4.45 | 2.76 | |
| dual_spur_dbc | -64.8 | -58.7 | -67.8 | -42 |
| single_spur_dbc | -65.4 | -59.1 | -68.3 | -42 |
| start_settle_ns | 0.80 | 1.07 | 0.66 | 20 |
| first_charge_err_pct | 2.99 | 3.75 | 2.64 | 5 |
| bench CPU (s) | 374.4 | 359.3 | 387.9 | 350 |

Every figure is within its settling tolerance of the CI run of commit 54bc9de, and the codes,
isel choices and Kvco are the same to every printed digit. The charge at equal phase moved by at
most 0.015 fC, the loads by 3e-5 of their value and the first-cycle error by 0.08 points (the
settled cycle is now the fifth rather than the seventh). The filter ratio misses 20 at tt and
ff_cold because of the cores' load (open in `signoff/pending`).

### Bench CPU

| run | tt | ss_hot | ff_cold | a sample |
|---|---|---|---|---|
| CI run of commit 54bc9de | 593.8 | 589.8 | 561.1 | 97.5 to 115.5 |
| commit baceb93 | 374.4 | 359.3 | 387.9 | 60.4 to 83.8 |

The figures after are the bench's own `cpu_s` on a machine running two of these benches and
other designers' benches beside them, with a load average of 6 to 8 on its 8 cores. Run by run
they spread by about 10% (the tt bench read 335.1 s in an earlier run with the same decks). None
of the three corners reaches 350 s in these runs, and only two samples come near 60 s. Per deck
at ff_cold (wall time of each run): the twelve phase runs 200 s, the oscillator runs 61 s of
CPU, `pump_first.sp` 40 s, `pump_start.sp` 36 s, `pump_dc.sp` 30 s and `pump_ac.sp` 7.5 s. A
sample spends about 42 s in its oscillator runs, which follow the logic's code search from code
32 and the oscillator's own settling, 20 s in its three phase runs and 6 s in `pump_ac.sp`. The
cuts and the attempts that were not kept are in Pump and PFD failures, section Bench CPU over
its budget.

The bench now prints its CPU by stage. With the static sweep split by side, the start deck's
events 100 ns apart, five first-cycle edges and one cycle for each late step, it took 374.5 s
at tt where the bench before took 425.6 s beside it, with the same figures but
`start_settle_ns` (0.8018 to 0.8022 ns). About 60% of it is the twelve phase runs at their
20 ps step, and a sample still spends most of its 70 to 80 s in the oscillator's code search
(Pump and PFD failures, section Bench CPU by stage, second pass).

Charge at equal phase (fC) by point and setting:

| vctrl, isel | tt | ss_hot | ff_cold |
|---|---|---|---|
| 0.45 V, 00 / 01 / 10 / 11 | 0.23 / 0.03 / -0.18 / -0.36 | 0.69 / 0.74 / 1.02 / 1.57 | -0.21 / -0.33 / -0.51 / -0.74 |
| 0.9 V, 00 / 01 / 10 / 11 | -1.14 / -1.20 / -1.16 / -0.99 | -0.78 / -0.89 / -0.71 / -0.18 | -1.33 / -1.35 / -1.29 / -1.16 |
| 1.35 V, 00 / 01 / 10 / 11 | -1.77 / -1.39 / -0.56 / 0.72 | -2.02 / -1.26 / 0.16 / 2.30 | -1.61 / -1.31 / -0.66 / 0.33 |

Notes on these figures:

- The charge at equal phase is within 1 fC at 0.45 V at tt and ff_cold, and at 0.9 V at ss_hot.
  It misses by up to 0.35 fC at 0.9 V at ff_cold, 0.57 fC at 0.45 V and isel 11 at ss_hot, and by
  0.6 to 1.3 fC at 1.35 V, where it moves with the current setting by 2.5 fC at tt, 4.3 fC at
  ss_hot and 2.0 fC at ff_cold from isel 00 to 11. That part grows with the current, so it is a
  width difference between the up and dn pulses as the pump passes them on, which the switch
  drivers set (Pump and PFD failures, section Charge at equal phase). The rest, about -1 fC at
  every setting at 0.9 and 1.35 V, is the 30 um source switches' own charge: with 20 um switches
  a scratch run read -0.21 fC at 0.9 V and isel 10 at tt, where these read -1.16 fC. The row
  stays open.
- The reset pulse does not depend on the pump's state and reads the same at every point. It is
  still the kit loop's, and misses at tt and ss_hot. A reset path of our own met the window at
  every corner, but the pump then missed the first-cycle charge row (same section).
- The spur is a bound (the static offset's pulse is added at its largest) over every point and
  setting.

### Static phase error in the model bench

The model bench reads the pump's charge at equal phase at the lock point (vctrl 0.639 V at tt,
isel 10) with the loop's own PFD edges, refers it to equal phase at the PFD's pins, and the model
adds it once a cycle (`signoff sim signoff/aboc.toml model --corner CORNER`, schematic, the
oscillator in this tree).

| figure | tt | ss_hot | ff_cold | limit |
|---|---|---|---|---|
| pump_q_zero_c (fC), before the input stages | 2.88 | | | |
| pump_q_zero_c (fC) | 1.09 | SSQ | FFQ | |
| static phase error at 200 uA (ps) | about 5.5 | SSE | FFE | 5 (the plan's aim) |
| cold_lock_us | 46.6 | SSC | FFC | 100 |
| relock_single_us | 53.6 | SSR | FFR | 100 |
| relock_dual_us | 44.7 | SSD | FFD | 100 |
| pins apart, fb after ref (ps) | 11.9 | | | |
| bench CPU (s) | 485.5 | SSU | FFU | |

Before the input stages the same bench read 2.88 fC at tt (about -14 ps of static phase error),
and the cold-lock and relock rows ran to the end of the 300 us run. Most of that was the `fb`
flip-flop's later clock-to-Q on the level shifter's slower edge (Pump and PFD failures, section
Static phase error). What is left at tt is about 5.5 ps: the pump's own charge at that vctrl
(about -0.7 fC in the pump bench) and the PFD's remaining difference between the two drives. The
pump and PFD runs of the model bench took 17 and 56 s of wall time beside a pump bench, against
17 and 48 s in the run before.

## Start

The pump's currents flow in every state. Only the steering switches change, and the current
setting only moves segments 1 and 2 between `sp`/`sn` and the dummy node.

| state | main switches | dummy switches | source current to | sink current from |
|---|---|---|---|---|
| run, no pulse | off | on | dummy node | dummy node |
| run, up pulse | up on | up off | `vctrl` | dummy node |
| run, dn pulse | dn on | dn off | dummy node | `vctrl` |
| run, reset overlap | both on | both off | `vctrl` | `vctrl` |
| parked or off (run low) | off | on | dummy node | dummy node |
| any, unselected segment | | | dummy node | dummy node |

The buffer and the trim loop hold the dummy node at `vctrl` in every state, so `sp` and `sn`
sit at their running voltages when the pump is acquired.

The pump bench has a start stage of two decks. Both run the pump with its own bias into the
real filter, with a MIM plate of the measured cores' `vctrl` load. Mismatch samples skip the
stage.

- `pump_start.sp` holds up and dn on through kit buffers, so the source current flows through
  `vctrl` into the sink and each switch channel current can be read alone. The pump is off
  and parked with isel 10 until 20 ns, where park falls and en rises together (acquire).
  It parks again at 120 ns, leaves park at 220 ns, goes to isel 11 at 320 ns and to isel 01
  at 420 ns, and en falls at 520 ns and rises alone at 620 ns. The bench cuts 100 ns after
  each of the five turn-on and setting events and stops unless the means over 50 to 75 ns
  and 75 to 100 ns agree within 1%. `start_settle_ns` is the worst time, over the events
  and both switches, until the current stays within 5% of its mean over the last 25 ns
  (`aboc_meas band`).
- `pump_first.sp` runs two copies from the PFD and acquires both at 8 ns, half way between
  reference edges. From then on fb is 0.5 ns late and 0.5 ns early in turn, so `vctrl` stays
  put; one copy starts late (an up pulse first), the other early. The charge of each reference
  cycle is the mean net switch current over 3 ns before to 5 ns after the edge, times 8 ns, for
  the five edges from 12 to 44 ns. Each copy's first cycle is compared with its own last cycle
  of the same sign, and the bench stops if that sign's last two cycles differ by more than 1%.

| figure | tt | ss_hot | ff_cold | budget |
|---|---|---|---|---|
| start_settle_ns | 0.80 | 1.07 | 0.66 | 20 |
| first_charge_err_pct | 2.64 | 3.75 | 2.83 | 5 |
| first_charge_up_fc | 99.0 | 109.6 | 94.0 | |
| settled_charge_up_fc | 96.5 | 106.3 | 91.9 | |
| first_charge_dn_fc | -94.6 | -101.6 | -89.7 | |
| settled_charge_dn_fc | -97.1 | -105.5 | -92.3 | |

The settled charges are 3 to 6% under Icp times 0.5 ns. In a pulse the filter resistor moves
`vctrl` by about 65 mV at tt, and `sp` and `sn` follow it through the switch in triode, which we
take as the main part.

## Mismatch samples

The ten fixed-seed samples at tt (`signoff sim signoff/aboc.toml pump --corner tt --samples 10
-j 2` on the main line with the oscillator deck's `xmu=0.495`, schematic) read a dual-core spur of
-66.9 to -55.1 dBc against -42 dBc and took 54.6 to 83.9 s of CPU each. Before the damping, sample
4 stopped in its first oscillator run on the trapezoidal rule's ringing at a varactor's internal
node (Pump and PFD failures, section Mismatch sample 4); the other nine read the same within
0.3 dB with and without it (sample 1: -62.73 dBc without, -62.96 dBc with).

| sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| dual_spur_dbc | -63.0 | -57.9 | -66.9 | -63.5 | -65.6 | -62.2 | -59.7 | -60.8 | -61.4 | -55.1 |
| worst charge at equal phase (fC) | 2.42 | -6.42 | 1.26 | | -1.35 | 3.32 | -4.53 | -4.13 | -3.68 | -9.08 |
| CPU (s) | 64.8 | 60.4 | 83.8 | | 76.6 | 75.0 | 62.8 | 74.0 | 73.6 | 65.5 |

The reset pulse spreads from 240.6 to 263.4 ps over the nine samples and the skew from -12.99 to
27.1 ps.

The former bench read -42.8 and -42.4 dBc in two samples, 30 dB worse than the rest. It set the
lock run's fb delay to minus the charge at equal phase over the gain between +-5 ps, and that
gain is not the slope near equal phase (`dz_gain_ratio` ran from 0.73 to 1.36 over the corners),
so a sample whose +-5 ps points lay close together got a delay of hundreds of ps and the ripple
of the pulse that delay makes. We did not rerun the former bench to confirm this. The present
bench sets no delay, and bounds the static offset's own pulse instead. The first sample run of
the present bench still read charges of 19 to 26 fC in some samples and left one unsettled: the
PFD's flip-flops came out of the operating point set, held up or dn on for 4 ns, and that current
upset the slow trim and servo loops for longer than the run. Both flip-flops now start reset.
