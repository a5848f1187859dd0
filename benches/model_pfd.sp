* Model bench: PFD reset pulse at equal phase, then fb later by a rising lag for the late flag
.include cells_and_corner.spice
.include @STDCELLS@

* SUPPLY AND CONTROL BITS
vdd vdd 0 {vdd}
xtie 0 0 vdd vdd hi lo sky130_fd_sc_hd__conb_1

* REFERENCE AND FEEDBACK
* Pulses with 40 ps edges through 50 ohm into kit inverters, as from the reference pad and the
* fb level shifter. The feedback edges follow the list the bench writes.
vref ref_src 0 pulse(0 {vdd} 6n 40p 40p 3.96n 8n)
vfb fb_src 0 pwl(@FB_PWL@)
rref ref_src ref_in 50
rfb fb_src fb_in 50
xref_drv ref_in 0 0 vdd vdd ref sky130_fd_sc_hd__inv_1
xfb_drv fb_in 0 0 vdd vdd fb sky130_fd_sc_hd__inv_1

* PFD WITH THE PUMP AS ITS LOAD
xpfd vdd 0 ref fb up upb dn dnb @LATE@ pfd
@LATE_LOAD@
xbias vdd 0 hi ib ibv ibm ibc ibp ibr bias_beta
xld_v ibv ibv 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xld_m ibm ibm 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xld_c ibc ibc 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xld_p ibp ibp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xld_r ibr ibr 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xcp vdd 0 ib up upb dn dnb lo hi hi lo vctrl cp
xfilter vctrl 0 lpf
.ic v(vctrl)={vdd/2} v(xfilter.zero)={vdd/2}

.control
set wr_singlescale
set wr_vecnames
tran 1p @STOP@ 0 20p
wrdata model_pfd.txt v(ref) v(fb) v(up) v(dn) @LATE_VECTOR@
.endc
.end
