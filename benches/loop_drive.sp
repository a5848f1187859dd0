* Loop bench: supplies, reference, control bits and the vctrl preset gate of the settling run and
* the transistor runs. Included after the deck's .param line (ref_delay, pump_at, release, vset).

* SUPPLIES
* The bench cells run from a supply of their own
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
xtie 0 0 vbench vbench hi lo sky130_fd_sc_hd__conb_1

* REFERENCE
* 125 MHz through 50 ohm with 50 ps edges into kit inverters
vref ref_source 0 pulse(0 {vdd} {ref_delay} 50p 50p 3.95n 8n)
rref ref_source ref_in 50
xref1 ref_in 0 0 vbench vbench ref_b sky130_fd_sc_hd__inv_2
xref2 ref_b 0 0 vbench vbench ref sky130_fd_sc_hd__inv_4

* CONTROL BITS
* settle is high for the first 10 ns, as in reset, so the clock rail's reference starts settled.
* The pump is acquired at pump_at (park falls and cp_en rises together). Single steps are pwl
* sources, because a pulse source with a one-second width ends runs in "timestep too small".
vsettle settle_source 0 pwl(0 {vdd} 10n {vdd} 10.05n 0)
xsettle settle_source 0 0 vbench vbench settle sky130_fd_sc_hd__buf_1
vpump pump_source 0 pwl(0 0 {pump_at} 0 {pump_at + 50e-12} {vdd})
xpump pump_source 0 0 vbench vbench cp_en sky130_fd_sc_hd__buf_1
xpark pump_source 0 0 vbench vbench park sky130_fd_sc_hd__inv_1

* PRESET GATE
* A kit transmission gate holds vctrl at the preset until release. Half-size dummies with source
* and drain on vctrl, driven from the opposite phase, take back half of each switch's channel
* and overlap charge; what is left is read by loop_preset.sp.
vpreset preset 0 {vset}
vhold hold_source 0 pwl(0 {vdd} {release} {vdd} {release + 50e-12} 0)
xhold hold_source 0 0 vbench vbench hold sky130_fd_sc_hd__buf_2
xhold_b hold 0 0 vbench vbench hold_b sky130_fd_sc_hd__inv_2
xpre_n vctrl hold preset 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=10.29 ps=10.29
xpre_p vctrl hold_b preset vbench sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=2.9 pd=20.29 ps=20.29
xpre_nd vctrl hold_b vctrl 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpre_pd vctrl hold vctrl vbench sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* LATE FLAG LOAD
* late into a kit flip-flop D pin of the logic, clock held
xlate_load lo late hi 0 0 vbench vbench late_q sky130_fd_sc_hd__dfrtp_1
