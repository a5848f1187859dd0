# Clock path

The clock path takes the core A tank at 4 GHz and produces the 1 GHz output clock, the 125 MHz
feedback clock for the PFD and the 62.5 MHz count tap for the logic. Every stage from the tank to
the output driver runs from the regulated `vddclk` rail: the CML divide-by-two, the CML-to-CMOS
converter, six TSPC stages (five dividers and one dummy load) and the taper of the output buffer.
Only the buffer's final driver and the two level shifters that bring fb and the tap up to the
logic run from vdd.

```
ckp/ckn 4G -> div_cml2 -> cml2cmos -> tspc 2G->1G --q_side--> outbuf taper -> driver on vdd -> clk1g (300 fF)
                                          |
                                          q-> tspc 500M -> tspc 250M -> tspc 125M --q_side--> level_up -> fb
                                                                              |
                                                                              q-> tspc 62.5M --q_side--> level_up -> tap
```

The 1 GHz output is taken after the first TSPC stage, so its duty cycle depends only on the
rising edges of the 2 GHz clock and on the output delays of that stage. Each TSPC stage has two
output inverters on its internal qb node. Its q output clocks the next stage, and the output
buffer and the two shifters hang on the q_side outputs of the first, fourth and fifth stages.
The level above (`top/clkpath.spice`) wires the chain as shown.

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
input, followed by two equal output inverters (q and q_side). The output falls one stage after
the clock edge and rises two stages after it, so the pull-up of the last stage (3 um) is made
much stronger than its series pull-down (two 1 um NMOS).

The clock input of a TSPC stage is not a fixed load. On one rising edge it discharges the
precharged node through its series pair, on the next it pulls its output down, so the charge it
takes from its clock alternates with its own state. When the second stage hung on the same node
as the output buffer, that node's edges changed shape on alternate cycles. The crossing of
`clk1g_core` moved by ±0.7 ps at 0.3 V, ±2.9 ps at 0.9 V and ±4.9 ps at 1.2 V on alternate
rising edges (tt, main-run deck, 18 to 34 ns), and the pin's successive edges were 994 and
1006 ps apart. The 2 GHz clock showed no such pattern, and with an ideal `vddclk` source the pin
still alternated by 11.7 ps. The same effect put 19 ps of alternation on fb, because the fifth
stage's input loaded the fb shifter's input node.

With q_side, the next stage's load reaches the buffer or shifter only through the gate-drain
capacitance of the q inverter. The q_side outputs of the second and third stages and of the
dummy stage drive only their wire, which costs about 15 uW at tt by hand. A sixth, dummy stage hangs on
the 62.5 MHz node so that the fourth and fifth stages carry equal q loads and their q_side
outputs switch alike for the two shifters.

### level_up

A cross-coupled PMOS pair on vdd with NMOS pull-downs driven by the input and its inverse (an
inverter on `vddclk`), followed by an output inverter on vdd. The feedback and tap instances are
identical and each drives one kit flip-flop clock pin plus 5 fF of wire.

### outbuf

Two inverters on `vddclk` (fanout 6, then 4) drive a split third stage, also on `vddclk`, with
one inverter for each gate of the final driver on vdd. The driver's gates swing from vss to
`vddclk`, so it is its own level shift and no latch is needed. When the pin is low, its PMOS
still sees 0.15·VDD of source-gate voltage. A standard-threshold PMOS leaked up to 0.27 mA there
with ff devices at 125 °C (a crossing), so the driver PMOS is `pfet_01v8_hvt`. The driver is
105 um hvt PMOS and 40 um low-threshold NMOS, sized for edges near 85 ps into the pin at ss_hot,
where the NMOS gate sees only 1.45 V.

With one shared gate node the pin rose 78 mV above vdd on every falling edge, to 1.969 V at the
driver's drain at ff_cold. The NMOS saw that voltage from drain to source and drain to bulk,
above the 1.95 V device limit, while its drain to gate stayed at 1.917 V. The charge came from
the PMOS. As its gate rose from 0 to about 0.7 V, the PMOS was still on, and its channel and
gate-drain charge went into the drain while the NMOS, at −40 °C, had not yet started to conduct.
Up to 3 mA flowed back to vdd through the PMOS in reverse, which held the kick only to what the
PMOS's own resistance allows.

With the split stage the two driver devices overlap on both edges. The NMOS gate inverter has a strong pull-up and a weak pull-down, the PMOS gate inverter the opposite, so
the NMOS conducts before the PMOS gate moves on a falling pin and keeps conducting until the
PMOS is on for a rising pin. The low-threshold NMOS starts earlier still. The overlap costs
crowbar current on both edges, which the smaller PMOS and NMOS about pay back at tt. We tried a slower
shared gate (xp3 36 um), a low-threshold NMOS alone (36 and 48 um) and 20 to 44 fF from a2 to the
pin. None came under 1.944 V at ff_cold, and the capacitor cost 0.1 to 0.2 mW.

Its PMOS has 7.5 um fingers. With 5 um fingers the kit model moves to a bin that doubles the
rise time with ff devices at −40 °C (103.7 ps in the bench).

### Device counts

| block | MOS | poly R | MIM |
|---|---|---|---|
| div_cml2 | 15 | 4 | 0 |
| cml2cmos | 9 | 2 | 2 |
| tspc_div2 | 13 | 0 | 0 |
| level_up | 8 | 0 | 0 |
| outbuf | 10 | 0 | 0 |
| clkpath (six TSPC, two level_up) | 128 | 6 | 2 |

Junction areas follow the project rule, and every port that leaves a block carries its wire load
estimate inside the block.

## Ports

| block | ports |
|---|---|
| div_cml2 | vddclk vss ckp ckn ib qp qn |
| cml2cmos | vddclk vss ib inp inn out |
| tspc_div2 | vddclk vss ck q q_side |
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
  current must agree within 1% over the two halves of that window. The alternation and the
  device voltage are read in each half, one tap period each, and the halves must agree within
  0.1 ps and 5 mV.
- The range runs simulate the whole top level at 3.3, 3.5, 4.6 and 5.0 GHz, and 4.0 GHz is read
  from the main run. A frequency passes when the fb period is 32 and the tap period 64 tank
  cycles, within half a cycle. `div_min_ghz` and `div_max_ghz` bound the passing run around
  4 GHz. The 4.6 GHz run gives the heaviest current, its mean over each of the last two tap
  periods, which must agree within 1%.
- The pushing runs use the model bench's committed deck (`benches/model_clk_push.sp`) four
  times: `vddclk` 15 mV below and above nominal, then vdd 30 mV below and above. Each run starts
  from its own operating point, so the bias has settled at its vdd. Every pin edge (both ways,
  at half of vdd) and every fb rising edge is read as its phase against the 4 GHz drive, modulo
  a tank period, over two windows of one tap period from 16 ns. The chain's loads repeat with
  the tap period, so shorter windows read a different part of the pattern. The two windows
  must agree within 0.2 ps, and a delay that moves by over 100 ps between runs stops the bench.

| figure | meaning |
|---|---|
| c2c_duty_pct | duty of the cml2cmos output at 2 GHz, at half of `vddclk` |
| out_rise_ps, out_fall_ps | 10-90% edges at the pin |
| out_duty_pct | duty at the pin, at VDD/2 |
| out_voh_v, out_vol_v | highest and lowest level at the pin, switching kicks included |
| out_alternation_ps | mean spacing of the even pairs of successive pin edges minus that of the odd pairs, at VDD/2, the larger magnitude of rising and falling edges |
| out_device_v | largest voltage across any two terminals of any outbuf device, over time |
| fb_tap_skew_ps | difference of the two level_up delays, each from its own input |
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
without mismatch samples, with the q_side chain and the split output stage.

| figure | tt | ss_hot | ff_cold | limit or budget |
|---|---|---|---|---|
| div_min_ghz | 3.3 | 3.3 | 3.3 | 3.5 or lower |
| div_max_ghz | 5.0 | 5.0 | 5.0 | 4.6 or higher |
| c2c_duty_pct | 48.9 | 50.0 | 49.7 | 45 to 55 |
| out_rise_ps | 67.5 | 85.1 | 57.3 | under 100 |
| out_fall_ps | 56.2 | 82.0 | 41.0 | under 100 |
| out_duty_pct | 50.9 | 48.3 | 52.3 | 45 to 55 |
| out_voh_v | 1.831 | 1.739 | 1.922 | |
| out_vol_v | -0.020 | -0.020 | -0.017 | |
| out_swing_pct | 102.8 | 102.9 | 102.6 | 95 or higher |
| out_alternation_ps | 0.71 | 0.47 | 0.53 | 1.2 |
| out_device_v | 1.838 | 1.741 | 1.926 | 1.95 |
| fb_tap_skew_ps | 0.64 | 0.52 | 0.03 | under 10 |
| power_clkpath_mw | 4.57 | 3.95 | 5.19 | 9 (sum of the three budgets) |
| cml_mw | 2.04 | 1.51 | 2.53 | 5 |
| tspc_mw | 0.25 | 0.23 | 0.26 | 2 |
| outbuf_mw | 2.29 | 2.22 | 2.40 | 2 |
| iclk_ma | 2.04 | 1.72 | 2.31 | |
| iclk_light_ma | 0.099 | 0.149 | 0.089 | |
| iclk_heavy_ma | 2.15 | 1.83 | 2.43 | |
| push_out_vddclk_ps_per_v | -778 | -970 | -556 | |
| push_out_vdd_ps_per_v | -43.8 | -57.3 | -35.2 | |
| push_fb_vddclk_ps_per_v | -1281 | -1810 | -844 | |
| push_fb_vdd_ps_per_v | -5.8 | 7.6 | -9.4 | |
| bench CPU time (s) | 187 | 174 | 194 | 240 |

The pin's rising edges alternate by -0.14, 0.06 and -0.16 ps at tt, ss_hot and ff_cold, so the
figure is the falling edge's everywhere. The largest device voltage is the driver NMOS's drain
to gate at tt and its drain to source at ss_hot and ff_cold. The rail bench at tt, loaded with
this clock path, read 29.0 and 24.5 dB of rejection and 1.78 us of settling, as before.

The alternation budget follows from the plan's jitter budget. An alternation d puts alternate
edges d/4 early and late against their mean grid, an rms error of d/4, so 1.2 ps keeps it within
the 0.3 ps rms given to the dividers and buffer. It lies at 500 MHz, outside the 10 kHz to
62.5 MHz band of the jitter row, but a time-interleaved converter sampling on alternate edges
sees it as a fixed skew of d/2. Of the 0.71 ps at tt, about 0.3 ps remains with an ideal
`vddclk` source (side run of the main deck), and the rest comes through the bench's rail. The
second stage draws a different current on alternate cycles, and the buffer taper reads it on
the shared rail.

Before this change the bench's main deck, run on its own from 18 to 34 ns, read 12.1, 17.9 and
10.0 ps of alternation at tt, ss_hot and ff_cold and a driver drain of 1.871, 1.773 and
1.969 V, and the bench read 2.28, 2.21 and 2.35 mW for the buffer. The second inverter on each
qb node cost 0.04 mW in the TSPC figure and 6% more fb pushing against `vddclk` at ss_hot. The
output's pushing fell by 4 to 9% against `vddclk` and by 14 to 16% against vdd, because the
buffer's input no longer carries the second stage and the new driver is smaller. In a side run
of the main deck from 18 to 82 ns at tt, the fb rising edge alternated by 18.8 ps before and
0.12 ps after.

The model bench's divider ramp (4.4 to 5.8 GHz, schematic) found the first miscount at
5.37 GHz at ss_hot, in the 500 MHz stage, and none up to 5.8 GHz at tt and ff_cold. It has not
been run since the chain gained its q_side outputs.

## Supply-tone budget

The budget reads a 10 mV tone as its amplitude, so 20 mV peak-to-peak, at the lowest loop gain
(unity gain near 1 MHz). Above the loop bandwidth the output path's delay change reaches the pin
unfiltered, and the `vddclk` part of it is reduced by the rail's gain from vdd. Inside the
bandwidth the loop returns the fb path's delay change instead. We take the rail gain from the
model bench's table (the worse of the idle and 4.6 GHz loads at each tone), from its run before
this change, and the pushing from the table above.

| term | tt | ss_hot | ff_cold | budget |
|---|---|---|---|---|
| worst rail gain, 100 kHz to 50 MHz | 0.058 | 0.078 | 0.047 | 0.1 (20 dB) |
| output, `vddclk` stages (ps p-p) | 0.90 | 1.51 | 0.52 | 1.5 to 1.7 |
| output, final driver and bias on vdd (ps p-p) | 0.88 | 1.15 | 0.70 | 3 |
| fb, `vddclk` stages at 100 kHz (ps p-p) | 0.91 | 1.11 | 0.69 | |
| fb, vdd (ps p-p) | 0.12 | 0.15 | 0.19 | |

For example, at ss_hot the output's `vddclk` term is 970 ps/V × 0.078 × 20 mV = 1.51 ps, and
its vdd term is 57.3 ps/V × 20 mV = 1.15 ps. The two output terms act at the same tone and add to
2.7 ps at ss_hot, against 4.7 ps for the two budget lines together. With the oscillator's 4.5 ps
the clock path leaves the tone at 7.2 ps against the specification's 10 ps. The fb terms act
below the bandwidth, where the output terms are cancelled in part by the loop, so they do not add
to the worst tone. Even added they give 8.4 ps at ss_hot. These are hand calculations from the
bench figures. The model's tone rows take the same table entries from the model bench's own runs.

## Open points

- The buffer takes 2.29 mW at tt against its 2 mW budget (2.28 mW before this change). The
  330 fF load alone costs about 1.07 mW, and the driver needed for edges under 100 ps at ss_hot,
  with its NMOS gate at 1.45 V, costs about 0.6 mW of gate charge on `vddclk`. The split stage's
  crowbar current, which holds the pin under the device limit, takes back what the smaller
  driver saves. A 90 um PMOS saved about 0.08 mW more at tt in a side run but gave a 94 ps rise at
  ss_hot.
- About 0.4 ps of the remaining alternation comes through `vddclk`, from the 500 MHz stage's
  current. The bench's rail is 4 ohm with 9 pF, while `reg_clk` carries 200 pF of its own, so
  the product's figure should be lower. It has not been run with `reg_clk` in the deck.
- The q_side outputs of the second and third stages and of the dummy stage drive only their own
  wire, because every stage is the same cell.
- The idle current depends on where the idle TSPC stages' dynamic nodes come to rest. At 125 °C
  they keep leaking after the 1 us pseudo-transient, and the current rises by about 10% over the
  next 30 us. The bench reads the lower value.
- The device voltage is read in the main run at 4 GHz. The range runs at 3.3 to 5.0 GHz do not
  read it.
- The input capacitance is a small-signal figure. A large-signal value from the tank current was
  not measured.
- The crossings (ss cold, ff hot at 1.71 V) have not been run. The driver NMOS is now
  low-threshold, so its leakage with ff devices at 125 °C should be checked there.
