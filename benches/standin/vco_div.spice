* Phase-domain oscillator and divide-by-32 for the settling run of the two-run form. It stands
* for the oscillator, the CML divider, the converter and four TSPC stages, and never enters the
* product netlist. f0 and kvco are fitted by the loop bench to short runs of the transistor
* oscillator at the same corner, rise is the 20 to 80% time of the whole loop's own 125 MHz
* edge, and cload is the oscillator's measured vctrl load.
.subckt vco_div_standin vctrl fb vsup vss f0=4e9 kvco=100e6 v0=0.9 ratio=32 rise=80p cload=0.5p

* PHASE
* Only the departure from f0 is integrated, in cycles of fb on 1 pF, so the node stays small
* and no oscillator cycle has to be resolved
cphase phase vss 1p
bphase vss phase i = 1e-12*kvco*(v(vctrl) - v0)/ratio

* FB EDGE
* tanh of the sine of the phase, steep enough for the given 20 to 80% time. The 1 pF guard
* brings the edge into the time-step control, which the shifter's few fF of gate charge do not.
bedge edge vss v = 0.5*(1 + tanh(1.3863/(6.2831853*f0/ratio*rise)*sin(6.2831853*(f0/ratio*time + v(phase)))))
cguard edge vss 1p
bfb fb vss v = v(vsup)*v(edge)

* Varactor load of the two cores on vctrl
cvar vctrl vss {cload}
.ends vco_div_standin
