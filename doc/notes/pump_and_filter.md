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
the beta-multiplier bias. The sinks are long devices (L = 4 um) and the sources L = 2 um,
which keeps the up/dn error under 3% without cascodes. No cascode fits at `vctrl` = 1.4 V
with a 1.71 V supply. Every mirror device, the diodes and the feed included, has a switch
of the same density in its source so that the switch drop does not skew the ratio, and
every one of these switches is tied on. No state of the pump switches a mirror source or
changes the load on a mirror gate. The current setting steers segments 1 and 2 at their
drains instead: each has a pair of small switches, one to `sp` (or `sn`) and one to the
dummy node, driven by `isel0` or `isel1` and its complement. An unselected segment keeps
its current and sends it into the dummy node, where its source and sink halves cancel.
The segment switches drop about 15 to 20 mV at 50 uA per unit. The NMOS feed into the
PMOS diode is 1% wider than the reference diode, which centres the residual up/dn error
at 0.9 V.

| isel1 isel0 | segments on | Icp at tt (uA) |
|---|---|---|
| 0 0 | base | 100 |
| 0 1 | base, isel0 | 150 |
| 1 0 | base, isel1 | 200 |
| 1 1 | all | 250 |

The table was read with an ideal 10 uA into `ib`. With the bias block in place the tt
current at code 10 is 201 uA.

Two points of the pump decide whether its charge follows the phase error:

- The steering pairs are driven make-before-break. Each pair has a cross-coupled latch
  of an `a21oi_4` on the main switch's side and a `nand3_4` on the dummy side, and the
  four PFD outputs each go to one latch input. The sink gates are taken from the latch
  outputs, and the source gates through an `inv_2` each. One switch of every pair is
  therefore fully on while the other moves, so the large source and sink nodes (`sp`,
  `sn`) never float during an edge. The third input of each latch cell carries the
  internal run signal (see below).
- The dummy node is held at `vctrl` by a five-transistor amplifier with a 400 uA tail
  (lvt NMOS pair 40 um wide, PMOS mirror 120 um wide). While one switch is held on, the
  dummy node carries the whole segment current of the other side, up to 280 uA at
  isel 11 at ss_hot. The tail must exceed that, or the dummy node, and with it `sp` or
  `sn`, runs away from `vctrl` during a long pulse and shares charge with `vctrl` when
  the other switch closes.

The amplifier's tail is a short device (L = 1 um, 170 um wide, about 390 uA at tt). It
sits in triode, with its drain near 0.23 V at `vctrl` 0.9 V, so its gate-drain
capacitance couples `vctrl` into `ib`. At L = 4 um that coupling pulled `ib` down by
15 mV for hundreds of ns whenever `vctrl` moved by 0.2 V, and L = 1 um gives the same
current with a ninth of the gate area.

The amplifier raises the pump's supply current to about 0.60 mA at tt (1.07 mW), and its
input pair adds about 40 fF to `vctrl`. The mirror is wide so that the amplifier's
input range reaches the top of the lock window. With a static `vctrl` the dummy node
sits within 60 mV of it at 1.4 V at every corner, and within 75 mV at 0.4 V, where the
tail has little headroom left.

`park` = 1 or `en` = 0 drops the internal run signal. The latches then hold both main
switches off and both dummy switches on, whatever the PFD does, so the source and sink
currents keep flowing through the dummy node and `sp` and `sn` stay near their running
voltages. `park` alone closes an lvt transmission gate from `vctrl` to a 40 kohm +
40 kohm `res_high_po` divider of VDD, and the divider's foot switch is on only while
parked. The mirrors, the feed, the amplifier and every segment run in every state.

The filter is R in series with C1, and C2 from `vctrl` to ground. R is one segment of
the bias resistor's geometry (`res_high_po_0p35`, 16.1 um, 17 kohm), so that the
product Icp*R follows absolute temperature only. C1 is a stacked pair of MIM plates.

| element | value at tt | device |
|---|---|---|
| R | 17.0 kohm | res_high_po_0p35, l = 16.1 um |
| C1 | 27.5 pF | cap_mim_m3_1 under cap_mim_m3_2, 83 x 83 um each |
| C2 | 0.5 pF | cap_mim_m3_1, 15.8 x 15.8 um |

| block | own devices | kit cells |
|---|---|---|
| pfd | 2 MOS | 25 cells, 246 MOS (two dfrtp_1 of 28 each, two dfxtp_1 of 24 each) |
| cp | 39 MOS, 2 resistors, 1 MIM plate | 15 cells, 144 MOS |
| lpf | 1 resistor, 3 MIM plates | none |

## Loop arithmetic

We take N = 32, fref = 125 MHz and a unity-gain frequency of 1.7 MHz. The filter was
sized for a dual-core Kvco of 100 MHz/V. The pump bench measured 106.5 MHz/V at tt.

- Icp*R = 2*pi*N*fc/Kvco = 3.42 V. With R = 17 kohm this gives Icp = 200 uA (isel 10).
- The zero sits at fc/5 = 340 kHz, so C1 = 1/(2*pi*R*340 kHz) = 27.5 pF.
- C1/(C2 + C_vctrl) must stay at 20 or more. The oscillator pins and the pump now put
  0.72 pF on `vctrl` at tt, so the ratio is 22.6 at tt. At ff_cold, where the MIM
  plates are 11% low, the margin is the smallest of the three corners (see Results).
- The pole of R with C2 + C_vctrl sits near 7.7 MHz at tt, 4.5 times fc. The hand
  estimate of phase margin is atan(5) - atan(1.7/7.7) = 66 degrees.

When the oscillator's Kvco moves, isel is moved first (the four codes span 2.5x). If no
code fits, R is scaled by 100 MHz/V over the measured Kvco and C1 by the inverse, so that
R*C1 and the zero stay put. A larger Icp is preferred to a smaller C2.

## Bench

The `pump` bench (benches/pump.sh) runs these decks, all on the schematic:

- `pump_dc.sp` holds `vctrl` from a source through a small `res_high_po_1p41` and sweeps
  it, once with up held on and once with dn held on, through kit buffers. Each copy is
  read at its own pin voltage. Icp is taken at 0.9 V and the mismatch is the largest
  |Iup - Idn| over their mean from 0.4 to 1.4 V.
- `pump_transfer.sp` runs the PFD and the pump with the two clocks from 40 ps pulses
  through 50 ohm into kit inverters. The feedback clock is a PWL source that steps
  through the phase errors of the table below, three reference cycles each, and the
  charge of the last cycle of each error is integrated from a zero-volt source at the
  pump pin. The pump works into a 50 pF MIM plate tied to 0.9 V by a `res_high_po_1p41`
  of about 0.5 kohm, so `vctrl` stays within about 50 mV of 0.9 V. A positive error
  means that the feedback edge comes later than the reference edge.
- `pfd_gain_err_pct` is the worst deviation of charge/(Icp*error) from 1 over
  |error| >= 0.1 ns, with the up current for positive errors and the dn current for
  negative ones. `q_zero_fc` is the charge per cycle at equal phase, and
  `dz_gain_ratio` is the gain over +-5 ps divided by the slope over +-300 ps.
- The reset width (the up pulse at equal phase) and the up/dn skew come from
  `aboc_meas edges` and `delay` over the three equal-phase cycles of the same run.
- `pump_late.sp` drives the PFD and the pump as the transfer run does, with `late` on a
  `dfrtp_1` D pin. The feedback clock is 1.5 ns late for three cycles, then 0.5 ns late,
  1.5 ns early and 0.5 ns early. `late` is read 5.5 ns after the last ref edge of each
  and compared with VDD/2, and a reading between 20% and 80% of VDD stops the bench.
  `late_long` is the smaller of the two 1.5 ns readings and `late_short` the larger of the
  two 0.5 ns readings.
- `pump_ac.sp` reads the capacitance on `vctrl` at 10 MHz with the pump idle and both
  oscillator cores (coil and mode switches in dual-core mode) on it, and again with the
  pump alone. It also reads C1 and R of the filter at 340 kHz from the zero node, because
  the series resistor is not visible at DC. `icp_r_v` is the mean of the up and dn
  currents times that R. A `.nodeset` on the tank nodes is needed, because without it the
  first Newton step of the operating point overflows a `cosh` in the varactor model.
- For the spur, each mode's oscillator is run at the bank code nearest 4.0 GHz at park
  (the oscillator bench's own decks), at `vctrl` 0.8 and 1.0 V, which gives Kvco. The
  mode takes the isel whose Icp*Kvco is nearest 200 uA times 100 MHz/V. The PFD, pump and
  filter then run for five cycles with the fed-back clock delayed by the offset that
  nulls the equal-phase charge, and with a MIM plate of the measured `vctrl` load in
  place of the cores. The spur is 20*log10(Kvco*A/(2*fref)), where A is the 125 MHz
  amplitude across the filter resistor over the last reference period, read with
  `aboc_meas tone`.
- The start stage runs `pump_start.sp` and `pump_first.sp` (see Start) with the pump and
  its bias into the real filter, and the cores' `vctrl` load as a MIM plate of the side
  the spur runs use. It prints `start_settle_ns`, `first_charge_err_pct` and the first
  and settled charge of each sign.

A mismatch sample (the header sets `MC_MM_SWITCH=1`) is judged on the dual-core spur alone,
its only sampled row, so a sample run leaves out the late flag, the start stage and the
fallback's spur, and steps its transfer run only through ±0.3 ns, ±5 ps and 0, which set the
static offset in lock.
That takes about 150 s from each of the ten samples.

Design runs must use `--samples 0`, because the ten-sample spur row would otherwise start
ten copies.

## Results

This section records the pump with switched mirror sources and `nand2_2` latches. The
figures of the present pump are in Start. Bench `pump`, schematic, with the bias block
feeding `ib` and isel = 10 except where the spur rows say otherwise. The table comes from
`benches/pump.sh` run outside signoff with signoff's corner headers and no mismatch, and with the oscillator helpers
(`benches/osc_lib.sh`) of the previous revision. Through
`signoff sim signoff/aboc.toml pump --corner CORNER --samples 0` the bench read the same
PFD and late rows at all three corners and then stopped in the oscillator's code search,
whose decks now write `amp_hi`, which this bench's cells do not hold.

| figure | tt | ss_hot | ff_cold | budget |
|---|---|---|---|---|
| icp_up_ua | 201.0 | 225.7 | 189.2 |  |
| icp_dn_ua | 201.2 | 225.2 | 189.3 |  |
| mismatch_max_pct | 1.90 | 2.35 | 2.40 | 3 |
| pfd_gain_err_pct | 6.9 | 15.9 | 6.3 | about 10 |
| q_zero_fc | -0.08 | 2.05 | -0.54 |  |
| dz_gain_ratio | 1.03 | 1.36 | 0.73 | near 1 |
| pfd_reset_ps | 260.4 | 368.4 | 192.7 | 150 to 250 |
| pfd_skew_ps | -0.99 | -1.16 | -0.57 | 10 |
| late_long | 1 | 1 | 1 | 1 |
| late_short | 0 | 0 | 0 | 0 |
| cvctrl_pf | 0.722 | 0.638 | 0.810 |  |
| cvctrl_pump_pf | 0.066 | 0.073 | 0.063 |  |
| icp_r_v | 3.42 | 4.46 | 2.76 |  |
| dual_spur_dbc | -72.0 | -66.8 | -76.0 | -42 |
| single_spur_dbc | -72.5 | -65.6 | -76.5 | -42 |
| wall time (s) | 270 | 275 | 292 | |

Without the late flag, the same decks read `pfd_reset_ps` 260.6, 369.2 and
192.2 ps and `pfd_skew_ps` -1.00, -1.28 and -0.55 ps, so neither moved by more than
0.8 ps. The points within 5 ps of equal phase moved by up to 1 fC (at ff_cold), which
swings `dz_gain_ratio` from 1.62 to 0.73 there. We have not separated whether this comes
from the added gates or from the step pattern of the run. The PFD now has about three
times the devices, and the transfer deck takes about twice as long (57 s before, 120 to
145 s after at tt). The late deck adds about 75 s.

The transfer sweep gives this charge per reference cycle, with the ratio to Icp times
the error.

| error (ns) | tt (fC) | ratio | ss_hot (fC) | ratio | ff_cold (fC) | ratio |
|---|---|---|---|---|---|---|
| -4 | -804.0 | 0.999 | -895.2 | 0.994 | -756.0 | 0.999 |
| -2 | -401.1 | 0.997 | -439.0 | 0.975 | -379.4 | 1.002 |
| -1 | -198.5 | 0.987 | -212.2 | 0.942 | -189.4 | 1.001 |
| -0.3 | -58.0 | 0.961 | -59.2 | 0.876 | -55.8 | 0.982 |
| -0.1 | -20.2 | 1.005 | -19.0 | 0.841 | -19.4 | 1.025 |
| -0.005 | -0.92 |  | 0.62 |  | -1.01 |  |
| 0 | -0.08 |  | 2.05 |  | -0.54 |  |
| 0.005 | 1.08 |  | 3.52 |  | 0.32 |  |
| 0.1 | 21.5 | 1.069 | 25.4 | 1.126 | 19.7 | 1.039 |
| 0.3 | 58.2 | 0.965 | 68.9 | 1.018 | 53.2 | 0.937 |
| 1 | 198.4 | 0.987 | 225.8 | 1.001 | 186.0 | 0.983 |
| 2 | 401.1 | 0.998 | 455.1 | 1.008 | 375.8 | 0.993 |
| 4 | 804.6 | 1.001 | 907.5 | 1.005 | 756.2 | 0.999 |

The charge is monotonic in the error at every corner. The first cut, read with the same
sweep at tt, gave ratios of 0.70 to 0.87 for errors of 1 to 4 ns, -19 fC at equal phase
and +8 fC at 0.1 ns.

| spur run | tt | ss_hot | ff_cold |
|---|---|---|---|
| dual-core Kvco (MHz/V), isel | 106.5, 10 | 92.9, 10 | 122.5, 01 |
| single-core Kvco (MHz/V), isel | 100.5, 10 | 85.6, 11 | 116.4, 01 |
| static phase offset (ps) | 0.4 | -7.1 | 4.1 |

Readings that miss:

- The reset pulse is over its 250 ps budget at tt (260 ps) and well over at ss_hot
  (368 ps). The shortest loop the kit flip-flop allows (nand fall plus reset-to-Q) is
  already near 290 ps at ss_hot, and kit logic spreads about 1.9 times between ff_cold
  and ss_hot against the 1.67 of the window, so no set of delay cells fits every corner.
  A shorter reset needs a reset path of our own transistors, faster than `dfrtp_1`.
- `pfd_gain_err_pct` is 15.9% at ss_hot. Its worst point is -0.1 ns, where the
  equal-phase charge of +2.1 fC is already 9% of Icp times the error. With that
  charge taken off, the dn side still gains 3 to 6% less than the up side between
  0.3 and 1 ns at ss_hot. The inv_2 on the PMOS gates nulls the equal-phase charge at
  tt, and the remaining spread between ss_hot (+2.1 fC) and ff_cold (-0.5 fC) follows
  the delay spread of the kit logic.
- `dz_gain_ratio` is 0.73 to 1.36. Within a few ps of equal phase the gain departs from
  the slope over +-300 ps, although the +-0.1 ns points already sit on the large-signal
  line. The loop model should take the gain at lock from these runs.
- C1/(C2 + C_vctrl) is 22.6 at tt and 25.8 at ss_hot, but 19.5 at ff_cold, where the
  oscillator pins now read 0.75 pF and the pump 0.063 pF. Either C2 goes to 0.45 pF or
  the buffer's input pair is made narrower. The loop model still assumes 0.5 pF.
- The sweep holds `vctrl` at 0.9 V. A run of the same deck with the hold at 1.4 V
  (tt, schematic, errors of 0, +-0.1 and +-1 ns only) gave -16 fC at equal phase, and
  0.89 to 0.95 of 200 uA times the error at +-1 ns. The steering switches have little
  gate drive there (the NMOS source sits near 1.25 V), but the cause has not been
  separated yet. The loop model should not take the 0.9 V figures for the whole window.
- `late` stays clear for up or dn pulses of 1.0 to 1.28 ns at tt and ss_hot, where the
  PFD's row in the ABOC architecture (Blocks) asks for it to be set by any pulse longer
  than 1 ns. The bench's 0.5 ns errors give pulses of 0.68 ns (ff_cold) to 0.85 ns
  (ss_hot), which must read clear. The chain's threshold at ff_cold is 0.75 times its
  threshold at tt and ss_hot, so a threshold of exactly 1 ns at tt and ss_hot would sit
  only 75 ps above the 0.5 ns case at ff_cold, with no margin left at the 1 ns end. We
  centred the error at which `late` changes between the bench's 0.5 and 1.5 ns instead.
- The pump now draws 0.60 mA at tt (1.07 mW), of which the amplifier takes 0.40 mA.
  This counts against the 2.5 mW shared by the pump, the bias, the peak detector and the
  rail loss.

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

The amplifier holds the dummy node at `vctrl` in every state, so `sp` and `sn` sit at their
running voltages when the pump is acquired.

The pump bench has a start stage of two decks. Both run the pump with its own bias into the
real filter, with a MIM plate of the side that the spur runs use in place of the cores' `vctrl`
load. Mismatch samples skip the stage.

- `pump_start.sp` holds up and dn on through kit buffers, so the source current flows through
  `vctrl` into the sink and each switch channel current can be read alone. The pump is off
  and parked with isel 10 until 100 ns, where park falls and en rises together (acquire).
  It parks again at 300 ns, leaves park at 400 ns, goes to isel 11 at 600 ns and to isel 01
  at 800 ns, and en falls at 1000 ns and rises alone at 1100 ns. The bench cuts 200 ns after
  each of the five turn-on and setting events and stops unless the means over 100 to 150 ns
  and 150 to 200 ns agree within 1%. `start_settle_ns` is the worst time, over the events
  and both switches, until the current stays within 5% of its mean over the last 50 ns
  (`aboc_meas band`).
- `pump_first.sp` runs two copies from the PFD, with fb 0.5 ns late in one and 0.5 ns early
  in the other, and acquires both at 38 ns, half way between reference edges. The charge of
  each reference cycle is the mean net switch current over 3 ns before to 5 ns after the
  edge, times 8 ns, for the ten edges from 42 to 114 ns. The bench stops if the last two
  cycles differ by more than 1%. `first_charge_err_pct` is the worse of the two signs of the
  first cycle against the last.

Through `signoff sim signoff/aboc.toml pump --corner CORNER` (schematic; tt with its ten
mismatch samples, ss_hot and ff_cold with `--samples 0`), after the switch-driver and tail
changes:

| figure | tt | ss_hot | ff_cold | budget |
|---|---|---|---|---|
| start_settle_ns | 0.78 | 0.99 | 0.61 | 20 |
| first_charge_err_pct | 3.86 | 7.12 | 1.82 | 5 |
| first_charge_up_fc | 97.3 | 109.3 | 91.9 |  |
| settled_charge_up_fc | 93.7 | 102.1 | 90.5 |  |
| first_charge_dn_fc | -92.7 | -99.3 | -87.8 |  |
| settled_charge_dn_fc | -92.8 | -98.7 | -89.4 |  |
| icp_up_ua | 200.9 | 225.5 | 189.1 |  |
| icp_dn_ua | 200.9 | 224.8 | 189.1 |  |
| mismatch_max_pct | 1.93 | 2.70 | 2.38 | 3 |
| pfd_gain_err_pct | 14.6 | 8.6 | 19.4 | about 10 |
| q_zero_fc | -0.95 | 0.61 | -1.03 |  |
| dz_gain_ratio | 1.00 | 1.25 | 1.26 | near 1 |
| pfd_reset_ps | 254.3 | 362.0 | 187.6 | 150 to 250 |
| pfd_skew_ps | -0.57 | -1.03 | -0.38 | 10 |
| late_long, late_short | 1, 0 | 1, 0 | 1, 0 | 1, 0 |
| cvctrl_pf | 0.717 | 0.629 | 0.807 |  |
| icp_r_v | 3.41 | 4.46 | 2.76 |  |
| dual_spur_dbc | -72.0 | -66.4 | -76.1 | -42 |
| single_spur_dbc | -72.6 | -65.8 | -76.6 | -42 |
| bench CPU (s) | 492 | 439 | 484 | |

The machine was shared with other runs, and the tt run had its ten mismatch samples beside
it, so the CPU times are high against the 252 s of the bench without the start stage. Run
alone outside signoff at tt, `pump_start.sp` took 30 s and `pump_first.sp` about 75 s. Eight of the
ten samples read -71.4 to -42.4 dBc of dual-core spur (samples 8 and 9 at -42.8 and
-42.4 dBc). Samples 3 and 7 stopped in `pump_ac.sp`, where the kit varactor printed "out of
range for cosh" during gmin stepping; the pump's added devices change the order of the
mismatch draws, and the same deck with the previous pump, run outside signoff, did not print
it for sample 3.

Notes on these figures:

- Every current settles within 1 ns of every event, where the previous pump took hundreds
  of ns. The previous pump delivered under 14 fC in each of the first five up cycles of
  `pump_first.sp` at tt (Pump and PFD failures, section Pump starved for hundreds of ns after
  enable).
- At tt and ss_hot the first up cycle carries 4 to 7% more than the settled one. In a run
  of the up copy alone outside signoff at ss_hot, the up switch's own charge was within 1% over the first
  four cycles, so the excess comes from the dn switch's share of the reset overlap in the
  first cycle. We have not separated it further. `pump_first_charge` is missed at ss_hot.
- `pfd_gain_err_pct` is better than with the `nand2_2` latches at ss_hot (8.6% against
  15.9%) and worse at tt (14.6% against 6.9%) and ff_cold (19.4% against 6.3%), where the
  worst point is -0.1 ns in both. In every sizing we tried, the charge at 0.1 ns is 2 to
  3 fC per sign above Icp times the error, against about 1 fC with `nand2_2` latches in the
  same pump (quick sweeps outside signoff at tt), so the null at tt trades the two signs
  against each other.
- The settled charges are 7% under Icp times 0.5 ns at tt, equally for both signs. In a
  pulse the filter resistor moves `vctrl` by about 65 mV at tt, and `sp` and `sn` follow it
  through the switch in triode, which we take as the main part.
