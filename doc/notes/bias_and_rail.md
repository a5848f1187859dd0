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
loop filter's own resistor, read by an AC run at 340 kHz on an `lpf` instance in the same deck
(the current into `vctrl` and the voltage on the zero node give R, C1 and C2). An earlier form
of the deck read a separate 0.35 x 16.1 um `res_high_po` instead; the bias bench runs of
2026-12-23 at the three corners read the same resistance to 0.01 kohm from the filter itself.
The row `budget_icp_r` holds `icp_r_v` within the plan's 1.75x spread about the filter's design
value (3.42 V at Icp 200 uA, 0.171 V at the 10 uA reference): 0.1293 to 0.2262 V.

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

The rail is a PMOS pass device (5000/1 um) driven by a five-transistor amplifier. The amplifier
has an lvt NMOS pair (40/1 um) on a 200 uA tail and a PMOS mirror load, so its output, the pass
gate, is referred to vdd and follows the supply without help from the loop. A 1800/10 um PMOS
capacitor (90 pF) from the gate to vdd sets the dominant pole and keeps the gate on the supply at
high frequency.

The feedback takes half of `vddclk` through two 50 kohm resistors. The reference is
0.425*VDD from a divider of forty equal `res_high_po_0p69` segments, filtered by 4 Mohm of
`res_high_po_0p35` and a 10 pF PMOS capacitor in accumulation (corner 4 kHz). The rail is
therefore 0.85*VDD. A 1.25 pF MIM capacitor across the upper feedback resistor adds a zero near
2.5 MHz.

The load is the clock path itself: about 0.1 mA with the oscillator stopped and 1.8 to 2.4 mA
at 4.6 GHz. The pass device's gm follows its current, so over that range the loop's crossing
would move by more than a decade and its margin collapse at the light end. Two things hold it:
- a 440 uA bleeder from the bias (22 units of the receiver diode) keeps the pass device out of
  deep weak inversion;
- the decoupling is 200 pF of thin-oxide NMOS on the rail and 1.8 nF more behind 150 ohm. From
  the zero near 0.6 MHz up to about 5 MHz the rail looks resistive, so the phase is held over the
  whole load range.

Side runs of the loop gain, with the amplifier input opened by a large inductor and the clock
path's measured current as the load, give the crossing and margin below (schematic, not a bench
figure).

| corner | load (mA) | crossing (MHz) | phase margin (deg) |
|---|---|---|---|
| tt | 0.094 / 2.07 | 1.18 / 3.42 | 63.5 / 70.3 |
| ss_hot | 0.123 / 1.73 | 1.06 / 2.52 | 65.3 / 72.9 |
| ff_cold | 0.090 / 2.37 | 1.38 / 4.30 | 62.3 / 68.8 |

During reset, `settle` = 1 closes an NMOS switch across the 4 Mohm, which leaves a 0.1 us time
constant on the reference. The pass gate starts at vdd after power-up, and the amplifier alone
would need about 1 us to pull it down. While `settle` = 1 and `vddclk` is below about 1.2 V, a NOR
gate ties the pass gate to a diode-connected 1/12.5 copy of the pass device, whose current comes
from 590 ohm of `res_high_po_0p69` rather than from the bias. The rail then starts to charge
during the supply ramp, before the bias is up. While the kick runs, a transmission gate shorts
the 150 ohm damping resistor, so the damped section charges with the rail and does not hold it
above its target afterwards. The NOR releases the gate when the feedback node passes 0.6 to
0.7 V, below the lowest operating value of 0.73 V, and stays off after reset. `en` = 0 turns the
pass device, the tail and the bleeder off.

| port | direction | notes |
|---|---|---|
| ib | in | 20 uA from `ib_reg`, NMOS diode 4/2 um, 0.83 to 0.87 V |
| en | in | 1 runs the regulator |
| settle | in | 1 during reset, 0 before the bank search |
| vddclk | out | 0.85*VDD, 0.1 to 2.5 mA of clock path |

### Rail readings

All rows are schematic results of `signoff sim signoff/aboc.toml rail` (`benches/rail.sh`), cells
`reg_clk`, `bias_beta` and the clock path's blocks, with `ib_reg` from the bias block. The bench
loads the rail with the clock path at two loads:
- light: the clock path idle, with the tank at vss through 200 ohm a side as when the oscillator
  is stopped. Its current comes from the clock path's operating point on a bench rail
  (`rail_idle.sp`);
- heavy: the same, plus the clock path's current at 4.6 GHz less its idle current. The 4.6 GHz
  current is the mean over each of the last two tap periods of a run of the whole clock path on
  a bench rail (`rail_steady.sp`), which must agree within 1%.

The power-up run (`rail_run.sp`) ramps both supplies from 0 to VDD in 1 us with `settle` = 1
until 2 us, with the idle clock path itself on the rail and the heavy load's difference as a
current that scales with `vddclk`. `settle_us` is the last time, counted from the start of the
ramp, at which `vddclk` lies outside 1% of its mean over the run's last eighth (3.5 to 4 us),
which must agree with its mean over the eighth before within 0.2%; otherwise the run is made
twice as long, at most five times (to 128 us), and the bench fails if it still has not settled.
With the filter bypass on the inverted settle signal (the planted fault) the windows of the 4 us
run disagree at every corner, the 8 us run settles, and the bench reads 3.04, 3.26 and
3.24 us at tt, ss_hot and ff_cold (CI run of 2026-12-23, commit 12a1244), where the row allows
2 us. The AC run (`rail_ac.sp`) takes the worst gain from vdd to
`vddclk` between 100 kHz and 50 MHz and reads the pass device at the operating point. It loads
the rail with the measured current as a constant current, because a conductance would soften the
rejection peak, and because with the idle clock path in the deck ngspice cannot reach an
operating point in which the 40 us reference filter has settled. Each row's figure is the worse
of the two loads.

| corner | load (mA) | vddclk (V) | rejection (dB) | VDS - VDSAT (V) | settle (us) | loss (mW) |
|---|---|---|---|---|---|---|
| tt | 0.091 / 2.14 | 1.534 | 29.0 / 24.5 | 0.191 / 0.141 | 1.78 / 1.57 | 1.77 |
| ss_hot | 0.168 / 1.82 | 1.457 | 30.3 / 22.1 | 0.156 / 0.109 | 1.95 / 1.79 | 1.65 |
| ff_cold | 0.090 / 2.42 | 1.610 | 27.8 / 26.1 | 0.218 / 0.169 | 1.57 / 1.37 | 1.94 |

The loss is the regulator supply power minus the power delivered to the heavy load, and includes
the 200 uA tail, the 440 uA bleeder and the dividers. Every row meets its limit at both loads:
rejection of 20 dB or more, pass device saturated at ss_hot, and settling under 2 us. The bench
takes 29 to 59 s of CPU a corner.

Before this change the bench loaded the rail with about 5 mA of resistors and read 22.6, 21.4 and
22.9 dB and 1.58, 1.78 and 1.51 us. With the idle clock path as its load, the former regulator
overshot to 1.74 V at tt and had not settled after 4 us (side run, see the failure notes).

The model bench runs the same two loads as currents in `model_rail_up.sp` and
`model_rail_ac.sp` and keeps the worse at each tone. Its worst gain is 0.058 at tt, 0.078 at
ss_hot and 0.047 at ff_cold, and its settling with settle held high 1.78, 1.95 and 1.57 us
(sections run alone, schematic).

### Area and caveats

- The decoupling, gate and filter capacitors add up to about 0.26 mm2 of thin-oxide gate area,
  of which the 1.8 nF damped section is 0.22 mm2 (0.18 mm2 in all before this change).
- The settling margin at ss_hot is 50 ns. The kick current follows the supply through its
  resistor, about 1.7 mA into the replica at full supply, so the pass device carries about 20 mA
  for the 0.1 us that the kick lasts.
- The idle clock path's current depends on where its idle TSPC stages come to rest. At 125 C
  they keep leaking after the 1 us pseudo-transient that finds the operating point, and the
  current rises by about 10% over the next 30 us.
- The crossings have not been run with the new regulator.
