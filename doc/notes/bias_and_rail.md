# Bias and clock rail

## Beta-multiplier bias

The bias is a beta multiplier with its NMOS pair in weak inversion. The diode xm1 (96/1 um)
and xm2, eight copies of it, share a gate, and xm2 has one `res_high_po_0p35` segment of
16.1 um (17 kohm at tt) in its source. The bulk of xm2 stays at vss, so the slope factor drops
out and the core sets I*R = VT*ln(K) plus a small moderate-inversion term. At tt we read 68 mV
across the resistor and a core current of 4.0 uA. Both NMOS devices run at gm/ID 24 to 26.

The resistor is the same segment as the loop filter resistor. The head and body resistance
then move together between the two, so the pump current times the filter resistor follows
absolute temperature only (design review, DR-5). A filter resistor of another width would
cost little: a `res_high_po_0p69` of 46 um moves against this segment by 0.3% over every
corner and temperature.

The PMOS mirror is built from 1 uA units (4/1 um main device, 4/0.5 um cascode). The core
branches have four units each, `ib_cp` ten and every other output twenty. Every cascode sits
in its own well tied to its source. The cascode gate comes from a replica cascode device
(xmpd) in series with 51 kohm of the same resistor type, carrying the core current, so every
main device sees about 0.2 V of drain-source voltage at tt and the outputs share one
operating point.

Start-up uses a weak pull-up (0.42/20 um PMOS) on node x. While na is low, x is high and two
NMOS devices pull current out of the PMOS diode into na and pull the cascode gate down. Once
the core runs, xmsn (half of xm1) holds x near 10 mV and both kick devices are off.

With `en` = 0 the PMOS gate line is pulled to vdd, na and x are pulled to vss and the pull-up
is turned off, so the block draws no current and every output falls to zero.

| port | direction | at tt | notes |
|---|---|---|---|
| en | in | | 1 runs the block, from a kit cell on vdd |
| ib_cp | out | 10.0 uA | pump reference |
| ib_vco | out | 40.2 uA | two 20 uA outputs on one pin, one for each core's diode |
| ib_cml, ib_c2c, ib_pd, ib_reg | out | 20.1 uA | one per receiver |

Every output sources current into the NMOS diode of its receiver. With the pin held by a
voltage source at ss_hot (1.71 V), `ib_cp` changes by 0.05% between 0.6 V and 1.1 V on the
pin and drops by 1% at 1.45 V. The 1% point is 1.59 V at tt and above 1.7 V at ff_cold.

### Bias readings

All rows are schematic results from the bias bench (`benches/bias.sh` with
`benches/bias_run.sp`), cells `bias_beta` and `lpf`. The steady currents come from a DC run
with receiver diodes (2/1 um for `ib_cp`, 4/1 um for the others). `start_ok` requires every
output to stay within 10% of its DC value from 5 us after a supply ramp of 0 to VDD in 1 us,
and from 5 us after an `en` step that comes through a `buf_2`. `icp_r_v` is `ib_cp` times the
resistance of a 0.35 x 16.1 um `res_high_po` read in the same deck.

| corner | start_ok | ib_cp (uA) | ib_vco (uA) | R ref (kohm) | icp_r_v (V) | power (mW) | ib_cp with en=0 |
|---|---|---|---|---|---|---|---|
| tt | 1 | 10.05 | 40.18 | 16.98 | 0.1706 | 0.258 | 0.9 pA |
| ss_hot | 1 | 11.25 | 45.03 | 19.80 | 0.2228 | 0.274 | 4.2 pA |
| ff_cold | 1 | 9.46 | 37.83 | 14.58 | 0.1380 | 0.256 | 0.8 pA |

The power includes the 130 uA delivered to the receivers. The `ib_vco` column is the sum of its two outputs, read into two diodes as the two cores load it.

Icp*R spans 1.61x between ff_cold and ss_hot. We also swept the same deck over the five FET
corners, three temperatures (-40, 27, 125 C) and both supply limits (1.71, 1.89 V), with the
matching resistor corners. The block started in all 30 runs, and `icp_r_v` ranged from
0.133 V (fs, -40 C, 1.71 V) to 0.228 V (sf, 125 C, 1.89 V), a ratio of 1.71. Absolute
temperature alone accounts for 1.708, so the margin against the 1.75x budget is small. The
spread at one temperature is within 4%.

## Clock rail regulator

The rail is a PMOS pass device (14000/0.7 um) driven by a five-transistor amplifier. The
amplifier has an lvt NMOS pair (40/1 um) on a 200 uA tail and a PMOS mirror load, so its
output, the pass gate, is referred to vdd and follows the supply without help from the loop.
A 2400/10 um PMOS capacitor (120 pF at the operating point) from the gate to vdd sets the
dominant pole and keeps the gate on the supply at high frequency.

The feedback takes half of `vddclk` through two 50 kohm resistors. The reference is
0.425*VDD from a divider of forty equal `res_high_po_0p69` segments, filtered by 4 Mohm of
`res_high_po_0p35` and a 10 pF PMOS capacitor in accumulation (corner 4 kHz). The rail is
therefore 0.85*VDD. The decoupling is 300 pF of thin-oxide NMOS on the rail and 900 pF more
behind 63 ohm, and a 1.25 pF MIM capacitor across the upper feedback resistor adds a zero
near 2.5 MHz. A loop-gain run, with the amplifier input opened by a large inductor and the
same resistive load, puts the crossing at 2.1 MHz (ss_hot) to 3.7 MHz (ff_cold) with 60 degrees
of phase margin (schematic).

During reset, `settle` = 1 closes an NMOS switch across the 4 Mohm, which leaves a 0.1 us
time constant on the reference. The pass gate starts at vdd after power-up, and the
amplifier alone would need over 1 us to pull it down. While `settle` = 1 and `vddclk` is
below about 1.2 V, a NOR gate ties the pass gate to a diode-connected 1/12.5 copy of the pass
device carrying 600 uA, which presets the gate for about 7.5 mA. The NOR releases the gate
when the feedback node passes 0.6 to 0.7 V, below the lowest operating value of 0.73 V, and
stays off after reset. `en` = 0 turns the pass device and the tail off.

| port | direction | notes |
|---|---|---|
| ib | in | 20 uA from `ib_reg`, NMOS diode 4/2 um, 0.83 to 0.87 V |
| en | in | 1 runs the regulator |
| settle | in | 1 during reset, 0 before the bank search |
| vddclk | out | 0.85*VDD, 3 to 6 mA |

### Rail readings

All rows are schematic results from the rail bench (`benches/rail.sh`), cells `reg_clk` and
`bias_beta`, with `ib_reg` from the bias block. The load is four 1.41/5 um `res_high_po`
resistors in parallel (about 360 ohm) plus six `inv_4` cells toggling at 2 GHz into 50 fF
each, with clock edges of 40 ps through 50 ohm. The steady run (`rail_steady.sp`, 60 ns
at 10 ps steps) gives the rail voltage, ripple, load current and loss. The power-up run
(`rail_run.sp`) ramps both supplies from 0 to VDD in 1 us with `settle` = 1 until 2 us, and
replaces the toggling cells by a current proportional to `vddclk` that equals their measured
mean. `settle_us` is the last time, counted from the start of the ramp, at which `vddclk`
lies outside 1% of its value at 3.5 to 4 us. The AC run (`rail_ac.sp`) takes the worst gain
from vdd to `vddclk` between 100 kHz and 50 MHz, with the same load, and reads the pass device
at the operating point.

| corner | vddclk (V) | load (mA) | ripple p-p (mV) | rejection (dB) | VDS - VDSAT (V) | settle (us) | loss (mW) |
|---|---|---|---|---|---|---|---|
| tt | 1.535 | 5.05 | 0.83 | 22.6 | 0.168 | 1.58 | 1.72 |
| ss_hot | 1.459 | 4.09 | 0.79 | 21.4 | 0.143 | 1.78 | 1.34 |
| ff_cold | 1.611 | 6.18 | 0.84 | 22.9 | 0.191 | 1.51 | 2.18 |

The loss is the regulator supply power minus the power delivered to the load. It includes
the 200 uA tail and the dividers, about 0.4 mW at tt. Every row meets its budget: rejection
of 20 dB or more, pass device saturated at ss_hot, and settling under 2 us.

We repeated the power-up run at fourteen combinations of FET corner, temperature (-40 to
125 C) and supply (1.71 or 1.89 V), with the switching current fixed at 0.75 mA.
Settling ranged from 1.44 us (ff, 125 C, 1.89 V) to 1.87 us (ss, -40 C, 1.71 V), where the bias
block itself starts last. The largest overshoot was 1.70 V (ff, 125 C, 1.89 V).

### Area and caveats

- The decoupling, gate and filter capacitors add up to about 0.18 mm2 of thin-oxide gate
  area. The 900 pF damped section is the largest part and the first to shrink if the clock
  path brings its own decoupling.
- The rejection was read with the toggling cells replaced by a conductance that draws their
  mean current.
- The preset is sized for about 7.5 mA. A load far from 3 to 6 mA lengthens the settling after
  the NOR releases.
