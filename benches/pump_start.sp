* Pump bench: the pump's currents after it is enabled, after it leaves park and after a current
* setting change, into the real filter and the oscillator's vctrl load
.include cells_and_corner.spice
.include @STDCELLS@
* cv_side: side of the MIM plate that stands in for the cores' vctrl load, from this bench's
* small-signal run
.include pump_start.param

* SUPPLY AND CONTROL BITS
* The bits come from bench sources through kit buffers, as from the logic's flip-flops. Until
* the acquire step the pump is off and parked with isel 10, as the logic holds it through
* calibration. The bench sets the times of these steps, in order:
*   acquire: park falls and en rises together, as the sequencer does
*   park again (en stays high)
*   leaves park
*   isel 10 -> 11
*   isel 11 -> 01
*   en falls (park stays low)
*   en rises alone
vdd vdd 0 {vdd}
vbit_en bit_en 0 pwl(@EN_PWL@)
vbit_park bit_park 0 pwl(@PARK_PWL@)
vbit_s1 bit_s1 0 pwl(@S1_PWL@)
vbit_s0 bit_s0 0 pwl(@S0_PWL@)
xtie 0 0 vdd vdd hi lo sky130_fd_sc_hd__conb_1
xb_en bit_en 0 0 vdd vdd en sky130_fd_sc_hd__buf_1
xb_pk bit_park 0 0 vdd vdd park sky130_fd_sc_hd__buf_1
xb_s1 bit_s1 0 0 vdd vdd isel1 sky130_fd_sc_hd__buf_1
xb_s0 bit_s0 0 0 vdd vdd isel0 sky130_fd_sc_hd__buf_1

* BIAS, ITS OTHER RECEIVERS AS DIODES
xbias vdd 0 hi ib ibv ibm ibc ibp ibr bias_beta
xld_v ibv ibv 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xld_m ibm ibm 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xld_c ibc ibc 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xld_p ibp ibp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xld_r ibr ibr 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=0.58 pd=4.29 ps=4.29

* UP AND DN BOTH HELD ON
* With both switches on, the source current flows through vctrl into the sink, so vctrl moves
* only by the mismatch and each side's current is read at the switch's channel
xsu hi 0 0 vdd vdd up sky130_fd_sc_hd__buf_2
xsub hi 0 0 vdd vdd upb sky130_fd_sc_hd__inv_2
xsd hi 0 0 vdd vdd dn sky130_fd_sc_hd__buf_2
xsdb hi 0 0 vdd vdd dnb sky130_fd_sc_hd__inv_2

* PUMP, FILTER AND VCTRL LOAD
xcp vdd 0 ib up upb dn dnb park en isel1 isel0 vctrl cp
xfilter vctrl 0 lpf
xcores vctrl 0 sky130_fd_pr__cap_mim_m3_1 w={cv_side} l={cv_side}

* KLU gives the same currents as the default solver (within 0.1 pA)
.options klu

.control
save v(vctrl) v(xcp.sp) v(xcp.sn) v(xcp.dummy) v(ib) v(en) v(park) @m.xcp.xup.msky130_fd_pr__pfet_01v8[id] @m.xcp.xdn.msky130_fd_pr__nfet_01v8[id]
tran 20p @STOP@ 0 50p
let i_up = @m.xcp.xup.msky130_fd_pr__pfet_01v8[id]
let i_dn = @m.xcp.xdn.msky130_fd_pr__nfet_01v8[id]
set wr_singlescale
set wr_vecnames
wrdata pump_start.txt i_up i_dn v(vctrl) v(xcp.sp) v(xcp.sn) v(xcp.dummy) v(ib)
.endc
.end
