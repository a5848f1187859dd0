* Pump bench: PFD and pump with vctrl held, fb stepped through phase errors and isel through settings
.include cells_and_corner.spice
.include @STDCELLS@

* SUPPLY AND CONTROL BITS
* isel comes from bench sources through kit buffers, as from the logic's register
vdd vdd 0 {vdd}
xtie 0 0 vdd vdd hi lo sky130_fd_sc_hd__conb_1
vbit_s1 bit_s1 0 pwl(@S1_PWL@)
vbit_s0 bit_s0 0 pwl(@S0_PWL@)

* REFERENCE AND FEEDBACK
* Pulses with 40 ps edges through 50 ohm into kit inverters. The sources fall at 4 + 8k ns, where
* the PFD sees its rising edges; fb follows the list the bench writes.
vref ref_src 0 pulse(0 {vdd} 0 40p 40p 3.96n 8n)
vfb fb_src 0 pwl(@FB_PWL@)
rref ref_src ref_in 50
rfb fb_src fb_in 50
xref_drv ref_in 0 0 vdd vdd ref sky130_fd_sc_hd__inv_1
xfb_drv fb_in 0 0 vdd vdd fb sky130_fd_sc_hd__inv_1
xpfd vdd 0 ref fb up upb dn dnb late pfd
xlate_load 0 late vdd 0 0 vdd vdd late_q sky130_fd_sc_hd__dfrtp_1
* Both flip-flops start reset. Left to the operating point, one could start set and hold up or dn
* on until the first edge, and the 4 ns of current that gave upset the slow trim and servo loops
* for far longer than a run.
.ic v(xpfd.q_up)=0 v(xpfd.q_dn)=0

* BIAS, ITS OTHER RECEIVERS AS DIODES
xbias vdd 0 hi ib ibv ibm ibc ibp ibr bias_beta
xld_v ibv ibv 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xld_m ibm ibm 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xld_c ibc ibc 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xld_p ibp ibp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xld_r ibr ibr 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xb_en hi 0 0 vdd vdd en sky130_fd_sc_hd__buf_1
xb_pk lo 0 0 vdd vdd park sky130_fd_sc_hd__buf_1
xb_s1 bit_s1 0 0 vdd vdd isel1 sky130_fd_sc_hd__buf_1
xb_s0 bit_s0 0 0 vdd vdd isel0 sky130_fd_sc_hd__buf_1

* PUMP INTO A HELD VCTRL
* A 20 pF plate tied to vset through about 0.2 kohm keeps vctrl within a few mV of vset and
* recovers in about 4 ns; a zero-volt source at the pin gives the pump's current
xcp vdd 0 ib up upb dn dnb park en isel1 isel0 vctrl cp
vsense vctrl hold 0
xhold_c hold 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xhold_r hold vset 0 sky130_fd_pr__res_high_po_5p73 l=0.5
vset vset 0 @VSET@

* KLU gives the same waveforms as the default solver at about a tenth less time a step. The
* operating point goes straight to gmin stepping, where the plain Newton pass ends anyway.
.options klu noopiter

.control
save v(ref) v(fb) v(up) v(dn) v(late) i(vsense)
tran 1p @STOP@ 0 20p
set wr_singlescale
set wr_vecnames
wrdata @OUT@ v(ref) v(fb) v(up) v(dn) v(late) i(vsense)
.endc
.end
