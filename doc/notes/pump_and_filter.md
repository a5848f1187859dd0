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

The pump steers a PMOS source and an NMOS sink between `vctrl` and a dummy node. A
five-transistor amplifier (lvt NMOS pair, 40 uA tail) holds the dummy node at `vctrl`.
Every current is mirrored from the NMOS diode on `ib`, which takes the 10 uA `ib_cp`
output of the beta-multiplier bias. The sinks are long devices (L = 4 um) and the
sources L = 2 um, which keeps the up/dn error under 3% without cascodes. No cascode
fits at `vctrl` = 1.4 V with a 1.71 V supply. Each current segment has its own source
switch, and the mirror diodes carry always-on switches of the same density so that the
switch drop does not skew the ratio. The NMOS feed into the PMOS diode is 1% wider than
the reference diode, which centres the residual up/dn error at 0.9 V. A 7.5 um NMOS gate
load on `dn` and `dnb` evens their edges with those of the PMOS switch gates on `up`
and `upb`.

| isel1 isel0 | segments on | Icp at tt (uA) |
|---|---|---|
| 0 0 | base | 100 |
| 0 1 | base, isel0 | 150 |
| 1 0 | base, isel1 | 200 |
| 1 1 | all | 250 |

The table was read with an ideal 10 uA into `ib`. With the bias block in place the tt
current at code 10 is 201 uA.

`park` = 1 drops the internal run signal, so every segment switch opens, and it closes
an lvt transmission gate from `vctrl` to a 40 kohm + 40 kohm `res_high_po` divider of VDD.
The divider's foot switch is on only while parked. `en` = 0 opens every segment switch,
the PMOS feed, the amplifier tail and the divider.

The filter is R in series with C1, and C2 from `vctrl` to ground. R is one segment of
the bias resistor's geometry (`res_high_po_0p35`, 16.1 um, 17 kohm), so that the
product Icp*R follows absolute temperature only. C1 is a stacked pair of MIM plates.

| element | value at tt | device |
|---|---|---|
| R | 17.0 kohm | res_high_po_0p35, l = 16.1 um |
| C1 | 27.5 pF | cap_mim_m3_1 under cap_mim_m3_2, 83 x 83 um each |
| C2 | 0.5 pF | cap_mim_m3_1, 15.8 x 15.8 um |

Device counts are 90 transistors in the PFD (two kit flip-flops of 28 each), 67 in the
pump (33 of its own and 34 in nine kit cells) with two resistors and a MIM plate, and one
resistor with three MIM plates in the filter.

## Loop arithmetic

We take N = 32, fref = 125 MHz and a unity-gain frequency of 1.7 MHz. The filter was
sized for a dual-core Kvco of 100 MHz/V. The pump bench measured 106 MHz/V at tt, 93 at
ss_hot and 123 at ff_cold.

- Icp*R = 2*pi*N*fc/Kvco = 3.42 V. With R = 17 kohm this gives Icp = 200 uA (isel 10).
- The zero sits at fc/5 = 340 kHz, so C1 = 1/(2*pi*R*340 kHz) = 27.5 pF.
- C1/(C2 + C_vctrl) must stay at 20 or more. The oscillator pins and the pump put
  0.57 to 0.69 pF on `vctrl`, above the 0.3 to 0.6 pF first assumed, so C2 is 0.5 pF.
  The ratio is then 24 at tt, 27 at ss_hot and 22 at ff_cold, where the MIM plates are
  11% low.
- The pole of R with C2 + C_vctrl sits near 8.5 MHz at tt, five times fc. The hand
  estimate of phase margin is atan(5) - atan(1.7/8.5) = 67 degrees. The model gives the
  rated figure.

When the oscillator's Kvco moves, isel is moved first (the four codes span 2.5x). If no
code fits, R is scaled by 100 MHz/V over the measured Kvco and C1 by the inverse, so that
R*C1 and the zero stay put. A larger Icp is preferred to a smaller C2.

## Bench

The `pump` bench (benches/pump.sh) runs these decks, all on the schematic:

- `pump_dc.sp` holds `vctrl` from a source through a small `res_high_po_1p41` and sweeps
  it, once with up held on and once with dn held on, through kit buffers. Each copy is
  read at its own pin voltage. Icp is taken at 0.9 V and the mismatch is the largest
  |Iup - Idn| over their mean from 0.4 to 1.4 V.
- `pump_zero.sp` and four more decks run the PFD and the pump with the two clocks from
  40 ps pulses through 50 ohm into kit inverters, at phase offsets of 0, +-5 and
  +-200 ps. The source holding `vctrl` gives the charge over two cycles. The reset width
  (the up pulse at equal phase) and the up/dn skew come from `aboc_meas edges` and
  `delay`.
- `dz_gain_ratio` is the charge difference between +5 and -5 ps divided by what the
  slope between +200 and -200 ps predicts for 10 ps.
- `pump_ac.sp` reads the capacitance on `vctrl` at 10 MHz with the pump idle and both
  oscillator cores (coil and mode switches in dual-core mode) on it, and again with the
  pump alone. It also reads C1 and R of the filter at 340 kHz from the zero node, because
  the series resistor is not visible at DC. `icp_r_v` is the mean of the up and dn
  currents times that R.
- For the spur, each mode's oscillator is run at the bank code nearest 4.0 GHz at park
  (the oscillator bench's own decks), at `vctrl` 0.8 and 1.0 V, which gives Kvco. The
  mode takes the isel whose Icp*Kvco is nearest 200 uA times 100 MHz/V. The PFD, pump and
  filter then run for five cycles with the fed-back clock delayed by the offset that
  nulls the equal-phase charge, and with a MIM plate of the measured `vctrl` load in
  place of the cores. The spur is 20*log10(Kvco*A/(2*fref)), where A is the 125 MHz
  amplitude across the filter resistor. A is read with ngspice's `fourier` over the last
  reference period.

Design runs must use `--samples 0`, because the ten-sample spur row would otherwise start
ten copies.

## Results

Bench `pump`, schematic, runs in build/signoff/aboc.sim.pump/spec/pump/CORNER/ with the
bias block feeding `ib`, isel = 10 except where the spur rows say otherwise.

| figure | tt | ss_hot | ff_cold | budget |
|---|---|---|---|---|
| icp_up_ua | 201.0 | 225.7 | 189.2 | |
| icp_dn_ua | 201.2 | 225.2 | 189.3 | |
| mismatch_max_pct | 1.90 | 2.36 | 2.40 | 3 |
| pfd_reset_ps | 259 | 366 | 190 | 150 to 250 |
| pfd_skew_ps | -0.39 | 4.87 | -1.53 | 10 |
| dz_gain_ratio | 1.36 | 1.13 | 1.76 | near 1 |
| cvctrl_pf | 0.640 | 0.575 | 0.686 | |
| cvctrl_pump_pf | 0.028 | 0.031 | 0.026 | |
| icp_r_v | 3.42 | 4.46 | 2.76 | |
| dual_spur_dbc | -64.6 | -58.9 | -65.6 | -42 |
| single_spur_dbc | -65.1 | -54.4 | -66.0 | -42 |
| wall time (s) | 478 | 491 | 523 | |

| spur run | tt | ss_hot | ff_cold |
|---|---|---|---|
| dual-core Kvco (MHz/V), isel | 106.5, 10 | 92.9, 10 | 122.5, 01 |
| single-core Kvco (MHz/V), isel | 100.5, 10 | 85.6, 11 | 116.4, 01 |
| static phase offset (ps) | 59 | 100 | 13 |

Readings that miss:

- The reset pulse is over its 250 ps budget at tt (259 ps) and well over at ss_hot
  (366 ps). The shortest loop the kit flip-flop allows (nand fall plus reset-to-Q) is
  already near 290 ps at ss_hot, and kit logic spreads about 1.9 times between ff_cold
  and ss_hot against the 1.67 of the window, so no set of delay cells fits every corner.
  A shorter reset needs a faster reset path than `dfrtp_1` gives.
- At equal phase the pump leaves a net charge of about -18 fC per cycle at tt, -26 fC
  at ss_hot and -5 fC at ff_cold. The source current leads and the sink current lags within the overlap,
  because both steering pairs have a short interval with both switches off near the
  crossing of their gate signals, and the source and sink nodes then move. The loop
  settles with the static phase offset in the table to cancel it. This is more than the
  5 fC the spur budget assumed, although the spur rows still hold with margin.
- `dz_gain_ratio` is above 1 (1.36 at tt, 1.76 at ff_cold). The small-signal gain near
  zero phase is higher than the large-signal slope, which is the same switching effect.
  There is no dead zone, but the model should take the gain near lock from these runs.
- The spur figure is read with ngspice's `fourier`, not with the project's measurement
  tool, and the cores on `vctrl` stand in as a capacitor of their measured value.
