# Clock path failures

## CML divider held in its metastable state
The first divider deck sat with both outputs equal for the whole run, because the circuit is
exactly symmetric and the operating point is the balanced one. The benches now set an initial
condition on the divider outputs (qp 1.6 V, qn 1.2 V), which starts it on its first clock cycle.

## Divider stack out of headroom
With a shared common-mode resistor above the loads and standard-threshold devices, the divider
drew half its design current and did not divide. The clock common mode of about 0.75 V leaves
little room under the data pairs. The fix was low-threshold devices for the clock switches and
the latch pairs, wider pairs (8 um), and no common-mode resistor.

## DC-coupled converter failed at ss_hot
A DC-coupled NMOS pair in cml2cmos needs the CML outputs near 1.2 V, and at ss_hot that cost
the divider too much headroom, so the converter output stopped at 1.15 V with a 20% duty cycle.
The converter is now AC-coupled through 50 fF MIM capacitors onto gates that rest at the ib
diode voltage.

## Kit resistor ignores mult
`mult=` on sky130_fd_pr__res_high_po_1p41 left the value of one resistor, so a bench supply
resistor of 19 ohm was really 600 ohm and vddclk sagged to 1.36 V. Parallel resistors are now
written out as separate instances, and so are the bench decoupling capacitors.

## Low-threshold PMOS minimum length
sky130_fd_pr__pfet_01v8_lvt has no model bin at l=0.15 ("could not find a valid modelname").
Its minimum length is 0.35 um.

## TSPC and shifter duty cycle
The TSPC output falls one stage after the clock edge and rises two stages after it, and the
shifter core in outbuf does the same, which put the 1 GHz pin at 58.5% duty. The slow edges
now have the stronger devices (TSPC output PMOS 3 um against a 1 um NMOS stack, shifter PMOS
3 um), giving about 48.5%.

## fb and tap shifter skew
The fb shifter input (clk125m) also clocks the fifth TSPC stage, while clk62m5 drove the tap
shifter alone, so the two shifters saw different input edges and differed by 20 ps. A dummy
TSPC stage now loads clk62m5 like the fifth stage loads clk125m.

## vddclk started near 1.0 V with reg_clk in the bench
With `bias_beta` and `reg_clk` in the deck the normal operating point search fails, and ngspice
falls back to a 10 us pseudo-transient. With settle low the reference filter of the rail is still
charging at its end, so the transient started with vddclk at 1.02 V and the chain stopped. The
bench now holds settle high through the operating point and releases it at 1 ns.

## Time step too small at 5 GHz
The 5 GHz range run stopped at 31.6 ns with a time step too small, named at different nodes of
the bias block from run to run. The 1 GHz pulse reference had an edge breakpoint there that
clashed with the time grid. The reference is now a sine, which has no breakpoints.

## Divider swing too small on vddclk
With its loads moved to `vddclk` (1.45 V at ss_hot) and the 1.41 um poly loads kept, the divider
swung only 0.25 V a side and the converter and first TSPC stage lost edges at 4.6 GHz at ss_hot
(`div_max_ghz` 4.0). The loads are now 2 um long, about 850 ohm, which gives 0.37 V a side.

## Bench rail sagged under the divider's current
The bench stand-in for `reg_clk` fed `vddclk` through about 33 ohm. With the divider on the rail
the chain draws 2.3 mA at ff_cold, which pulled the rail 75 mV low, so every figure was read at
the wrong rail. The stand-in is now 24 parallel `res_high_po_5p73` segments, about 4 ohm.

## Output driver slow at ff_cold
The hvt driver PMOS with 5 um fingers gave a 104 ps rise at ff_cold against 55 ps at tt, while
7.5 um fingers give 53 ps in the same side run. The kit model puts the narrower finger in a bin
that is much weaker with ff devices at −40 °C. The driver now has 7.5 um fingers.

## Delay pushing read across a step
The first pushing run stepped the rails inside one transient and read each step's last 8 ns.
Two windows of one step disagreed by up to 15 ps for fb and 0.7 ps for the pin, for two reasons:
the chain's loads repeat with the tap period (the fifth stage loads the 125 MHz node differently
on alternate cycles), and after a vdd step the bias block was still drifting by about 0.3 ps of
delay per 20 ns. The
bench now runs each rail level from its own operating point and reads two windows of one tap
period, which agree within 0.2 ps.

## Delay pushing wrapped at ss_hot
Edges are read modulo a tank period (250 ps). At ss_hot fb moves 1.7 ns per volt of `vddclk`, so
±30 mV moved it by over 100 ps and the difference wrapped, which gave +95 ps/V. The `vddclk` runs
now step ±15 mV, and a move of over 100 ps between two runs stops the bench.

## Main run on the regulator did not settle
With `reg_clk` in the main run the rail drifted by 8 to 19 mV over the 50 ns run. The operating
point holds the divider's outputs by `.ic` and loads the rail differently from the running chain,
and the regulator takes microseconds to follow a load step of that size. The main run now takes
`vddclk` from the bench stand-in as the other runs do, and the rail bench loads `reg_clk` with this
clock path.

## Slow operating point
gmin and source stepping fail on every clock path deck, and ngspice's default 10 us
pseudo-transient then took about 35 s of a 52 s run at ss_hot. The decks now go straight to a
1 us pseudo-transient, long enough for the bias to start.

## Pin edges alternating at 500 MHz
Successive pin edges were 994 and 1006 ps apart at tt (12.1 ps of alternation, 17.9 ps at
ss_hot), with an ideal `vddclk` source as well. The second TSPC stage clocked from the node the
output buffer read, and its clock input takes a different charge on alternate edges because its
own state alternates, so that node's edges changed shape every other cycle. Every TSPC stage now
has a second output inverter on qb, q_side, and the buffer reads the first stage's q_side while
q clocks the second stage. The bench reads 0.71, 0.47 and 0.53 ps at tt, ss_hot and ff_cold.

## fb edges alternating at 62.5 MHz
The same load on the fb shifter's input, from the fifth stage, made successive fb rising edges
alternate by 18.8 ps at tt (side run of the main deck to 82 ns). Both shifters now read the
q_side outputs of the fourth and fifth stages, and the same run gives 0.12 ps.

## Pin above the device limit at ff_cold
The driver's drain reached 1.969 V at ff_cold (1.963 V at the pin), so the driver NMOS saw more
than 1.95 V from drain to source. The rising gate pushed the PMOS's channel and overlap charge
into the drain before the NMOS conducted. These side runs of the main deck at ff_cold did not
fix it:

- a slower shared gate (xp3 36 um instead of 48 um): 1.961 V;
- a low-threshold driver NMOS of 48 or 36 um on the shared gate: 1.953 V;
- 20, 32 and 44 fF of MIM from a2 to the pin, whose edge leads the pin's: 1.958, 1.951 and
  1.944 V, for 0.09 to 0.19 mW more at ff_cold.

A split third stage, in which the NMOS gate rises first and falls last, with a low-threshold
40 um NMOS and a 105 um PMOS, gives 1.926 V at ff_cold in the bench.

## Split stage too early on the rising edge
The first split stages let the NMOS gate fall quickly (pull-down of 10 or 14 um), so that the
NMOS turned off before the PMOS was on. With 14 um the pin undershot to −0.072 V when the PMOS
gate fell, which put 1.962 V across the PMOS from source to drain at ff_cold. With 10 um the
duty fell to 44.7% at ss_hot, because the pin now fell early and rose late. The NMOS gate
inverter now has a weak pull-down (8 um), so the NMOS stays on until the PMOS conducts, and
a2's pull-up (13 um) brings the duty to 48.3% at ss_hot.

## awk printf read as a redirection
`printf "%.6g", a > b ? a : b` in an awk program wrote the value to a file named after it, and
the bench printed an empty `out_device_v`, which signoff reported as no value. The expression is
now in parentheses.

## Bench CPU by stage
The bench prints its CPU by stage. The machine was shared, and the same deck read up to twice
the CPU from one run to the next, so every change below was checked by its timepoints and by
runs of the old and the new bench started in the same minute (`signoff sim signoff/aboc.toml
clkpath`, schematic). Kept:

- KLU in the main and range decks. On a 56 ns pushing run at tt it gave the same waveforms
  (within 0.3 nV) with the same 36883 iterations and 11208 timepoints, in 21.0 against 30.1 s
  of analysis time side by side. Every figure of the main and range runs is unchanged at tt,
  ss_hot and ff_cold.
- The pushing runs read their two windows from 16 ns and stop at 48 ns instead of 24 and 56 ns.
  In `push_clk_lo` at tt the pin's phase has settled within 0.2 ps by 13 ns and fb's within
  0.1 ps by 17 ns. Read both ways from the same records, the four slopes moved by 0.01 ps/V or
  less at tt. In the bench runs the largest move is `push_out_vdd_ps_per_v` at ss_hot, -57.31
  to -57.39 ps/V (a delay change of 0.005 ps between runs 60 mV apart).

Tried and not kept:

- KLU in the pushing runs moved `push_fb_vdd_ps_per_v` at ss_hot from 7.55 to 7.85 ps/V. The
  slope is the difference of two fb delays 60 mV apart, so 0.02 ps of solver noise in one delay
  is 0.3 ps/V. The pushing runs keep the default solver.
- KLU in the idle deck: the same circuit in the rail bench read 0.173 instead of 0.146 mA at
  ss_hot (see Bias, rail and peak detector failures, section Bench CPU by stage). The idle deck
  keeps the default solver.
- Main-run windows from 12 or 16 ns (stop at 44 or 48 ns): every figure but one stayed within
  its last printed digit, but `out_alternation_ps` read 0.834 and 0.838 instead of 0.707 ps at
  tt, because a window that starts elsewhere in the 16 ns pattern pairs other edges. The main
  run keeps 18 to 50 ns.

CPU by stage in the same-minute runs (s, before / after):

| stage | tt | ss_hot | ff_cold | timepoints at tt, before / after |
|---|---|---|---|---|
| idle | 1.0 / 1.0 | 2.4 / 2.3 | 1.4 / 1.3 | operating point only |
| main | 21.0 / 19.3 | 27.1 / 19.5 | 23.1 / 18.8 | 10008 / 10008 |
| readings | 1.7 / 1.8 | 1.8 / 1.7 | 1.8 / 1.8 | |
| range | 71.4 / 66.1 | 78.6 / 67.8 | 79.9 / 77.1 | 36392 / 36392 |
| pushing | 90.3 / 79.4 | 91.7 / 87.0 | 99.5 / 89.0 | 44832 / 38432 |
| whole bench | 185.4 / 167.6 | 201.6 / 178.3 | 205.7 / 188.0 | 91232 / 84832 |

KLU in the main deck alone, run twice in turn on a scratch copy: 20.5 and 20.2 s of analysis
time without, 18.4 and 16.3 s with, 32752 iterations either way. The bench stays near 170 to
190 s under the machine's load, above the 100 s aimed at: every run is at the 50 steps a tank
cycle that its row needs, and the range and pushing runs are already as short as their two
tap periods after settling allow.
