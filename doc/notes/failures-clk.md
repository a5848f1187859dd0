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
