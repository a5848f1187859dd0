# Clock path

The clock path takes the core A tank at 4 GHz and produces the 1 GHz output clock, the 125 MHz
feedback clock for the PFD and the 62.5 MHz count tap for the logic. A CML divide-by-two runs
from vdd straight off the tank. Everything after it runs from the regulated `vddclk` rail: the
CML-to-CMOS converter, six TSPC stages (five dividers and one dummy load) and the first half of
the output buffer. Level shifters bring the feedback clock, the tap and the output buffer back
up to vdd.

```
ckp/ckn 4G -> div_cml2 -> cml2cmos -> tspc 2G->1G -> outbuf -> clk1g (300 fF)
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
tracking pair and a hold pair, with poly loads of about 600 ohm (`res_high_po_1p41`, one
square) to vdd. The clock common mode is set by the oscillator's NMOS V_GS and sits near 0.75 V,
which leaves little room for a tail. We therefore use low-threshold devices for the switches and
pairs, and the tail mirrors (40 units of the 20 uA diode) only cap the current at the clock
peaks. Between the peaks the stack sets the current, about 0.65 mA a latch on average at tt. The
outputs swing about 0.4 V a side around 1.55 V.

The input capacitance seen by the tank is two 4 um clock switches and 3 fF of wire a side. It was
found from a small-signal AC run at 4 GHz with the ckp bias stepped from 0.1 to 1.4 V (ckn
complementary).

| corner | ckp bias (V) | 0.1 | 0.45 | 0.75 | 1.05 | 1.4 |
|---|---|---|---|---|---|---|
| tt | C_in (fF) | 9.0 | 10.5 | 13.1 | 12.8 | 12.0 |
| ss_hot | C_in (fF) | 9.2 | 10.7 | 13.0 | 12.9 | 13.3 |

The dummy on core B should therefore be 14 fF a side.

### cml2cmos

The CML outputs rest near 1.55 V, above the `vddclk` rail, so they cannot drive an NMOS pair on
that rail directly. They are AC-coupled through 50 fF MIM capacitors onto the gates of a
tail-less NMOS pair, whose gates rest at the ib diode voltage through 20 kohm poly resistors
(high-pass corner near 160 MHz). A low-threshold PMOS mirror turns the pair into a single-ended
output, and two inverters square it up. The pair rests at two units (40 uA) a side.

An earlier DC-coupled version needed the CML outputs near 1.2 V and starved the divider of
headroom at ss_hot (see the failure notes).

### tspc_div2

Each stage is the nine-transistor TSPC flip-flop with its inverted output fed back to its data
input, followed by an output inverter. The output falls one stage after the clock edge and rises
two stages after it, so the pull-up of the last stage (3 um) is made much stronger than its
series pull-down (two 1 um NMOS). This keeps the 1 GHz duty cycle near 49%. A sixth, dummy stage
hangs on the 62.5 MHz node so that the tap shifter sees the same input edge as the feedback
shifter, whose input also clocks the fifth stage.

### level_up

A cross-coupled PMOS pair on vdd with NMOS pull-downs driven by the input and its inverse (an
inverter on `vddclk`), followed by an output inverter on vdd. The feedback and tap instances are
identical and each drives one kit flip-flop clock pin plus 5 fF of wire.

### outbuf

Two inverters on `vddclk` produce complementary signals for a cross-coupled level-up core, which
is followed by three inverters on vdd with a taper of about four. The final driver is 96 um PMOS
and 36 um NMOS, sized for 10-90% edges under 100 ps at ss_hot into 300 fF plus 30 fF of wire.

### Device counts

| block | MOS | poly R | MIM |
|---|---|---|---|
| div_cml2 | 15 | 4 | 0 |
| cml2cmos | 9 | 2 | 2 |
| tspc_div2 | 11 | 0 | 0 |
| level_up | 8 | 0 | 0 |
| outbuf | 14 | 0 | 0 |
| clkpath (six TSPC, two level_up) | 120 | 6 | 2 |

Junction areas follow the project rule, and every port that leaves a block carries its wire load
estimate inside the block.

## Ports

| block | ports |
|---|---|
| div_cml2 | vdd vss ckp ckn ib qp qn |
| cml2cmos | vddclk vss ib inp inn out |
| tspc_div2 | vddclk vss ck q |
| level_up | vdd vddclk vss in out |
| outbuf | vdd vddclk vss in out |
| clkpath | vdd vddclk vss ckp ckn ib_cml ib_c2c clk1g fb tap |

## Testbench

The `clkpath` bench drives ckp and ckn with a 4 GHz sine of 0.65 V amplitude a side at 0.75 V
common mode, through two parallel `res_high_po_1p41` resistors (about 200 ohm a side). The ib
pins come from `bias_beta` and `vddclk` from `reg_clk`. The pin carries a 300 fF MIM capacitor
plus 20 fF of pad wire, and fb and tap each drive a kit `dfrtp_1` clock pin. Transients use trap
at 50 steps per tank cycle.

- The main run at 4 GHz wires the blocks as in `top/clkpath.spice`, with a zero-volt source in
  every supply branch so that power can be split. Its window is 18 to 50 ns.
- The range runs simulate the whole top level at 3.3, 3.5, 4.0, 4.6 and 5.0 GHz. A frequency
  passes when the fb period is 32 and the tap period 64 tank cycles, within half a cycle.
  `div_min_ghz` and `div_max_ghz` bound the passing run around 4 GHz. These runs take
  `vddclk` from a bench source of 0.85·VDD through about 33 ohm of kit resistors with 9 pF of
  MIM decoupling, because `reg_clk` makes each run about 1.7 times slower.
- The pushing run (DR-3) feeds `vddclk` from a bench source so that the path is measured
  against its own rail. It steps `vddclk` by 30 mV each way of 0.85·VDD and then vdd by 30 mV
  each way, and compares the delay from a 1 GHz bench sine to clk1g.

`settle` is held high through the operating point and released at 1 ns. The rail's reference
filter has its corner under 10 kHz, and without settle the operating point search leaves
`vddclk` near 1.0 V.

| figure | meaning |
|---|---|
| c2c_duty_pct | duty of the cml2cmos output at 2 GHz, at half of `vddclk` |
| out_rise_ps, out_fall_ps | 10-90% edges at clk1g |
| out_duty_pct | duty at clk1g, at VDD/2 |
| out_voh_v, out_vol_v | highest and lowest level at clk1g, switching kicks included |
| fb_tap_skew_ps | difference of the two level_up delays |
| power_clkpath_mw | sum of the three parts below |
| cml_mw | div_cml2 from vdd plus cml2cmos from `vddclk` |
| tspc_mw | six TSPC stages plus both level_up instances |
| outbuf_mw | outbuf from both rails, including the 300 fF load |
| iclk_ma | mean `vddclk` load current |
| push_vddclk_ps_per_v | d(delay ckp to clk1g)/d(`vddclk`) |
| push_vdd_out_ps_per_v | d(delay through the vdd part of outbuf)/d(vdd) |
| push_vdd_path_ps_per_v | d(delay ckp to clk1g)/d(vdd) at fixed `vddclk`, which adds the CML divider |

## Results

All figures are from the `clkpath` bench on the schematic (blocks and `top/clkpath.spice`),
with `bias_beta` and `reg_clk` in the main run. The tt and ss_hot columns come from
`signoff sim` of the bench, and the ff_cold column from the same script run outside signoff with
that corner's header.

| figure | tt | ss_hot | ff_cold | limit or budget |
|---|---|---|---|---|
| div_min_ghz | 3.3 | 3.3 | 3.3 | 3.5 or lower at ss_hot |
| div_max_ghz | 5.0 | 5.0 | 5.0 | 4.6 or higher at ss_hot |
| c2c_duty_pct | 50.7 | 51.2 | 50.3 | 45 to 55 |
| out_rise_ps | 59.6 | 78.0 | 46.1 | under 100 |
| out_fall_ps | 51.7 | 72.6 | 36.6 | under 100 |
| out_duty_pct | 48.7 | 48.7 | 48.8 | 45 to 55 |
| out_voh_v | 1.862 | 1.764 | 1.953 | 0.95·VDD or higher |
| out_vol_v | -0.026 | -0.023 | -0.019 | 0.05·VDD or lower |
| fb_tap_skew_ps | 0.014 | 0.006 | 0.18 | under 10 |
| power_clkpath_mw | 5.05 | 4.40 | 5.66 | 9 (sum of the three budgets) |
| cml_mw | 2.52 | 1.93 | 3.03 | 5 |
| tspc_mw | 0.21 | 0.19 | 0.22 | 2 |
| outbuf_mw | 2.33 | 2.27 | 2.41 | 2 |
| iclk_ma | 0.379 | 0.361 | 0.398 | |
| push_vddclk_ps_per_v | -532 | -842 | -418 | |
| push_vdd_out_ps_per_v | -140 | -165 | -101 | |
| push_vdd_path_ps_per_v | -293 | -393 | -273 | |
| bench wall time (min) | 8.5 | 11.5 | 6.6 | about 10 |

The range runs cover 3.3 to 5.0 GHz, and every frequency in that list divides correctly at every
corner, so `div_min_ghz` and `div_max_ghz` are the ends of the list and the divider reaches
further. The 4.6 GHz run at ss_hot clocks the first TSPC stage at 2.3 GHz on a 1.45 V rail, and
the 5.0 GHz run checks the tap stage at the top of the search range.

The wall times were taken with six other simulations sharing the machine. A negative pushing figure means
the delay falls as the supply rises.

## Open points

- The output buffer takes 2.33 mW at tt against its 2 mW budget. The 330 fF load alone costs
  about 1.07 mW at 1 GHz, and the driver that holds the ss_hot edges near 78 ps adds about
  0.7 mW of its own gate charge. A driver of 80/30 um saves only 0.15 mW and brings the ss_hot
  rise time to 89 ps, so we kept the margin. The clock path as a whole stays inside the sum of
  its budgets.
- The divider and the vdd half of the output buffer are not behind the regulator. Their vdd
  pushing of 293 ps/V at tt (393 ps/V at ss_hot) means a 10 mV supply tone moves the output by
  about 6 to 8 ps peak-to-peak above the loop bandwidth. This term is not in the supply-tone budget of
  ABOC architecture (Budgets), which counted only the `vddclk` stages. Moving the outbuf taper ahead
  of its level-up, so that only the final driver runs from vdd, is the first thing to try.
- The `vddclk` pushing (532 ps/V at tt, 842 ps/V at ss_hot) is reduced by the rail's own
  rejection, which the `rail` bench measures.
- The divider tails leave saturation at the clock crossings, so the CML current follows the
  clock swing and vdd. The division range has margin on both sides, but a smaller tank swing
  will lower the current.
- `out_voh_v` and `out_vol_v` are the extreme pin levels, so they include the switching kick
  through the driver's gate-drain capacitance. At ff_cold that kick reaches 1.95 V on a 1.89 V
  supply for a few picoseconds, at the edge of the 1.95 V device limit.
- The input capacitance is a small-signal figure. A large-signal value from the tank current was
  not measured.
- The full deck fails the normal operating point search (gmin and source stepping) and ngspice
  finds it with its pseudo-transient, which costs about 14 s a run.
- The crossings (ss cold, ff hot at 1.71 V) have not been run.
- The bench took 11.5 minutes at ss_hot on a shared machine, over the 10 minutes we aim for.
  The range runs dominate it.
