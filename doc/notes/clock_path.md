# Clock path

The clock path takes the core A tank at 4 GHz and produces the 1 GHz output clock, the 125 MHz
feedback clock for the PFD and the 62.5 MHz count tap for the logic. Every stage from the tank to
the output driver runs from the regulated `vddclk` rail: the CML divide-by-two, the CML-to-CMOS
converter, six TSPC stages (five dividers and one dummy load) and the taper of the output buffer.
Only the buffer's final driver and the two level shifters that bring fb and the tap up to the
logic run from vdd.

```
ckp/ckn 4G -> div_cml2 -> cml2cmos -> tspc 2G->1G -> outbuf taper -> driver on vdd -> clk1g (300 fF)
                                          |
                                          +-> tspc 500M -> tspc 250M -> tspc 125M -> level_up -> fb
                                                                              |
                                                                              +-> tspc 62.5M -> level_up -> tap
```

The 1 GHz output is taken after the first TSPC stage, so its duty cycle depends only on the
rising edges of the 2 GHz clock and on the output delays of that stage. The level above
(`top/clkpath.spice`) wires the chain as shown.

## Blocks

### div_cml2

Two CML latches form a master-slave divide-by-two. Each latch has a clock switch pair, a
tracking pair and a hold pair, with poly loads of about 850 ohm (`res_high_po_1p41`, 2 um long)
to `vddclk`. The clock common mode is set by the oscillator's NMOS V_GS and sits near 0.75 V,
which leaves little room for a tail. We therefore use low-threshold devices for the switches and
pairs, and the tail mirrors (40 units of the 20 uA diode) only cap the current at the clock
peaks. Between the peaks the stack sets the current, about 0.55 mA a latch at tt.

On `vddclk` the outputs sit near 1.3 V at ss_hot. With the former 1.41 um loads the swing fell
to 0.25 V a side there and the converter lost edges at 4.6 GHz, so the loads grew to 2 um, which
gives 0.37 V a side at ss_hot. In a side run with the converter and the first TSPC stage as
its load, the divider alone still divided at 5.4 GHz at ss_hot.

The input capacitance seen by the tank is two 4 um clock switches and 3 fF of wire a side. It was
found from a small-signal AC run at 4 GHz with the ckp bias stepped from 0.1 to 1.4 V (ckn
complementary), with the loads on vdd. The run was not repeated on `vddclk`; the clock switches
and their sources are the same, so we expect the same figures within a femtofarad.

| corner | ckp bias (V) | 0.1 | 0.45 | 0.75 | 1.05 | 1.4 |
|---|---|---|---|---|---|---|
| tt | C_in (fF) | 9.0 | 10.5 | 13.1 | 12.8 | 12.0 |
| ss_hot | C_in (fF) | 9.2 | 10.7 | 13.0 | 12.9 | 13.3 |

### cml2cmos

The CML outputs rest above the middle of the `vddclk` rail, so they are AC-coupled through 50 fF
MIM capacitors onto the gates of a tail-less NMOS pair, whose gates rest at the ib diode voltage
through 20 kohm poly resistors (high-pass corner near 160 MHz). A low-threshold PMOS mirror turns
the pair into a single-ended output, and two inverters square it up. The pair rests at two units
(40 uA) a side.

An earlier DC-coupled version needed the CML outputs near 1.2 V and starved the divider of
headroom at ss_hot (see the failure notes).

### tspc_div2

Each stage is the nine-transistor TSPC flip-flop with its inverted output fed back to its data
input, followed by an output inverter. The output falls one stage after the clock edge and rises
two stages after it, so the pull-up of the last stage (3 um) is made much stronger than its
series pull-down (two 1 um NMOS). A sixth, dummy stage hangs on the 62.5 MHz node so that the tap
shifter sees the same input edge as the feedback shifter, whose input also clocks the fifth
stage.

### level_up

A cross-coupled PMOS pair on vdd with NMOS pull-downs driven by the input and its inverse (an
inverter on `vddclk`), followed by an output inverter on vdd. The feedback and tap instances are
identical and each drives one kit flip-flop clock pin plus 5 fF of wire.

### outbuf

Three inverters on `vddclk` (fanout 6, then 3.8) drive the final inverter on vdd directly. The
driver's gates swing from vss to `vddclk`, so it is its own level shift and no latch is needed.
When the pin is low, its PMOS still sees 0.15·VDD of source-gate voltage. A standard-threshold
PMOS leaked up to 0.27 mA there with ff devices at 125 °C (a crossing), so the driver PMOS is
`pfet_01v8_hvt`, which leaves under 3 uA at that crossing and about 50 nA at ss_hot. The driver
is 120 um hvt PMOS and 48 um NMOS, sized for edges near 85 ps into the pin at ss_hot, where the
NMOS gate sees only 1.45 V. The third inverter's weak NMOS pulls the pin duty back toward 50%.

Its PMOS has 7.5 um fingers. With 5 um fingers the kit model moves to a bin that doubles the
rise time with ff devices at −40 °C (103.7 ps in the bench).

### Device counts

| block | MOS | poly R | MIM |
|---|---|---|---|
| div_cml2 | 15 | 4 | 0 |
| cml2cmos | 9 | 2 | 2 |
| tspc_div2 | 11 | 0 | 0 |
| level_up | 8 | 0 | 0 |
| outbuf | 8 | 0 | 0 |
| clkpath (six TSPC, two level_up) | 114 | 6 | 2 |

Junction areas follow the project rule, and every port that leaves a block carries its wire load
estimate inside the block.

## Ports

| block | ports |
|---|---|
| div_cml2 | vddclk vss ckp ckn ib qp qn |
| cml2cmos | vddclk vss ib inp inn out |
| tspc_div2 | vddclk vss ck q |
| level_up | vdd vddclk vss in out |
| outbuf | vdd vddclk vss in out |
| clkpath | vdd vddclk vss ckp ckn ib_cml ib_c2c clk1g fb tap |

## Testbench

The `clkpath` bench (`benches/clkpath.sh`) drives ckp and ckn with two sines of 0.65 V amplitude
a side at 0.75 V common mode, through two parallel `res_high_po_1p41` resistors (about 200 ohm a
side). The ib pins come from `bias_beta`. `vddclk` comes from a 0.85·VDD bench source through
24 parallel `res_high_po_5p73` resistors (about 4 ohm) with 9 pF of MIM, so the chain is read
at its own rail value; `reg_clk` with this load is the rail bench's subject. The pin carries a
300 fF MIM capacitor behind an estimated 150 um of met3 (15 ohm, 20 fF), and fb and tap each
drive a kit `dfrtp_1` clock pin. Transients use trap at 50 steps per tank cycle, and each run's
operating point comes from a 1 us pseudo-transient, because gmin and source stepping fail on
the chain.

- The idle run is the operating point with the tank at vss, as when the oscillator is stopped.
  It gives the lightest current on `vddclk`.
- The main run at 4 GHz wires the blocks as in `top/clkpath.spice`, with a zero-volt source in
  every supply branch so that power can be split. Its window is 18 to 50 ns, and the rail
  current must agree within 1% over the two halves of that window.
- The range runs simulate the whole top level at 3.3, 3.5, 4.6 and 5.0 GHz, and 4.0 GHz is read
  from the main run. A frequency passes when the fb period is 32 and the tap period 64 tank
  cycles, within half a cycle. `div_min_ghz` and `div_max_ghz` bound the passing run around
  4 GHz. The 4.6 GHz run gives the heaviest current, its mean over each of the last two tap
  periods, which must agree within 1%.
- The pushing runs use the model bench's committed deck (`benches/model_clk_push.sp`) four
  times: `vddclk` 15 mV below and above nominal, then vdd 30 mV below and above. Each run starts
  from its own operating point, so the bias has settled at its vdd. Every pin edge (both ways,
  at half of vdd) and every fb rising edge is read as its phase against the 4 GHz drive, modulo
  a tank period, over two windows of one tap period from 24 ns. The chain's loads repeat with
  the tap period, so shorter windows read a different part of the pattern. The two windows
  must agree within 0.2 ps, and a delay that moves by over 100 ps between runs stops the bench.

| figure | meaning |
|---|---|
| c2c_duty_pct | duty of the cml2cmos output at 2 GHz, at half of `vddclk` |
| out_rise_ps, out_fall_ps | 10-90% edges at the pin |
| out_duty_pct | duty at the pin, at VDD/2 |
| out_voh_v, out_vol_v | highest and lowest level at the pin, switching kicks included |
| fb_tap_skew_ps | difference of the two level_up delays |
| power_clkpath_mw | sum of the three parts below |
| cml_mw | div_cml2 and cml2cmos, both from `vddclk` |
| tspc_mw | six TSPC stages plus both level_up instances |
| outbuf_mw | outbuf from both rails, including the 300 fF load |
| iclk_ma | mean `vddclk` current at 4 GHz |
| iclk_light_ma, iclk_heavy_ma | `vddclk` current idle and at 4.6 GHz |
| push_out_vddclk_ps_per_v, push_out_vdd_ps_per_v | change of the tank-to-pin delay per volt of each rail, the pin edge that moves most |
| push_fb_vddclk_ps_per_v, push_fb_vdd_ps_per_v | the same for the fb rising edge |

A negative pushing figure means the delay falls as the supply rises.

## Results

All figures are schematic results of `signoff sim signoff/aboc.toml clkpath` at each corner,
without mismatch samples.

| figure | tt | ss_hot | ff_cold | limit or budget |
|---|---|---|---|---|
| div_min_ghz | 3.3 | 3.3 | 3.3 | 3.5 or lower |
| div_max_ghz | 5.0 | 5.0 | 5.0 | 4.6 or higher |
| c2c_duty_pct | 48.9 | 50.0 | 49.6 | 45 to 55 |
| out_rise_ps | 64.7 | 82.4 | 55.4 | under 100 |
| out_fall_ps | 56.7 | 79.0 | 39.9 | under 100 |
| out_duty_pct | 50.3 | 49.2 | 50.7 | 45 to 55 |
| out_voh_v | 1.868 | 1.771 | 1.963 | 0.95·VDD or higher |
| out_vol_v | -0.035 | -0.029 | -0.032 | 0.05·VDD or lower |
| fb_tap_skew_ps | 0.60 | 1.15 | 0.01 | under 10 |
| power_clkpath_mw | 4.52 | 3.91 | 5.10 | 9 (sum of the three budgets) |
| cml_mw | 2.04 | 1.51 | 2.53 | 5 |
| tspc_mw | 0.20 | 0.19 | 0.22 | 2 |
| outbuf_mw | 2.28 | 2.21 | 2.35 | 2 |
| iclk_ma | 2.03 | 1.71 | 2.30 | |
| iclk_light_ma | 0.091 | 0.137 | 0.090 | |
| iclk_heavy_ma | 2.14 | 1.82 | 2.42 | |
| push_out_vddclk_ps_per_v | -831 | -1066 | -581 | |
| push_out_vdd_ps_per_v | -50.8 | -65.3 | -41.9 | |
| push_fb_vddclk_ps_per_v | -1281 | -1713 | -871 | |
| push_fb_vdd_ps_per_v | 0.6 | 15.0 | -4.9 | |
| bench CPU time (s) | 180 | 195 | 169 | 120 to 300 |

The model bench's divider ramp (4.4 to 5.8 GHz, schematic) finds the first miscount at
5.37 GHz at ss_hot, in the 500 MHz stage, and none up to 5.8 GHz at tt and ff_cold.

Before this change, with the divider and three buffer stages on vdd, the same bench read
-293, -393 and -273 ps/V for the tank-to-pin delay against vdd, -532, -842 and -418 ps/V against
`vddclk`, and 2.33 mW for the buffer at tt. The vdd figure now holds only the final driver and
the bias block's supply dependence, which reaches the converter through its pair current. The
`vddclk`
figure grew because the divider and two more buffer stages moved onto that rail.

## Supply-tone budget

The budget reads a 10 mV tone as its amplitude, so 20 mV peak-to-peak, at the lowest loop gain
(unity gain near 1 MHz). Above the loop bandwidth the output path's delay change reaches the pin
unfiltered, and the `vddclk` part of it is reduced by the rail's gain from vdd. Inside the
bandwidth the loop returns the fb path's delay change instead. We take the rail gain from the
model bench's table (the worse of the idle and 4.6 GHz loads at each tone) and the pushing from
the table above.

| term | tt | ss_hot | ff_cold | budget |
|---|---|---|---|---|
| worst rail gain, 100 kHz to 50 MHz | 0.058 | 0.078 | 0.047 | 0.1 (20 dB) |
| output, `vddclk` stages (ps p-p) | 0.97 | 1.66 | 0.55 | 1.5 to 1.7 |
| output, final driver and bias on vdd (ps p-p) | 1.02 | 1.31 | 0.84 | 3 |
| fb, `vddclk` stages at 100 kHz (ps p-p) | 0.91 | 1.05 | 0.71 | |
| fb, vdd (ps p-p) | 0.01 | 0.30 | 0.10 | |

For example, at ss_hot the output's `vddclk` term is 1066 ps/V × 0.078 × 20 mV = 1.66 ps, and
its vdd term is 65.3 ps/V × 20 mV = 1.31 ps. The two output terms act at the same tone and add to
3.0 ps at ss_hot, against 4.7 ps for the two budget lines together. With the oscillator's 4.5 ps
the clock path leaves the tone at 7.5 ps against the specification's 10 ps. The fb terms act
below the bandwidth, where the output terms are cancelled in part by the loop, so they do not add
to the worst tone; even added they give 8.9 ps at ss_hot. The vdd path now fits its 3 ps at every
corner, against 5.5 to 7.9 ps before. These are hand calculations from the bench figures; the
model's tone rows take the same table entries.

## Open points

- The buffer takes 2.28 mW at tt against its 2 mW budget, down from 2.33 mW. The 330 fF load alone
  costs about 1.07 mW, and the driver needed for edges under 100 ps at ss_hot, with its NMOS gate
  at 1.45 V, costs about 0.65 mW of gate charge on `vddclk`. The 100/40 um driver we tried first
  saves about 0.18 mW at tt in a side run of the buffer alone, but left the ss_hot edges at 94
  and 96 ps in the bench, whose rail then sagged about 50 mV.
- Successive 1 GHz edges at the pin alternate by about 6 ps at tt (both edges, with an ideal
  `vddclk` source as well), a 500 MHz pattern that the 500 MHz stage's state-dependent clock
  input puts on `clk1g_core`. It is deterministic and does not enter the pushing figures, which
  average a whole tap period, but the converter will see it as a skew between alternate samples.
  Isolating the second TSPC stage from the output node is the first thing to try. This
  pattern was there before this change.
- The idle current depends on where the idle TSPC stages' dynamic nodes come to rest. At 125 °C
  they keep leaking after the 1 us pseudo-transient, and the current rises by about 10% over the
  next 30 us; the bench reads the lower value.
- `out_voh_v` and `out_vol_v` include the switching kick through the driver's gate-drain
  capacitance. At ff_cold that kick reaches 1.963 V on a 1.89 V supply for a few picoseconds,
  above the 1.95 V device limit.
- The input capacitance is a small-signal figure. A large-signal value from the tank current was
  not measured.
- The crossings (ss cold, ff hot at 1.71 V) have not been run.
