* Pump bench: the pump's currents after it is enabled, after it leaves park and after a current
* setting change, into the real filter and the oscillator's vctrl load
.include cells_and_corner.spice
.include @STDCELLS@
* cv_side: side of the MIM plate that stands in for the cores' vctrl load, from this bench's
* small-signal run
.include pump_start.param

* SUPPLY AND CONTROL BITS
* The bits come from bench sources through kit buffers, as from the logic's flip-flops. Up to
* 100 ns the pump is off and parked with isel 10, as the logic holds it through calibration.
*   100 ns  acquire: park falls and en rises together, as the sequencer does
*   300 ns  park again (en stays high)
*   400 ns  leaves park
*   600 ns  isel 10 -> 11
*   800 ns  isel 11 -> 01
*  1000 ns  en falls (park stays low)
*  1100 ns  en rises alone
vdd vdd 0 {vdd}
vbit_en bit_en 0 pwl(0 0 100n 0 100.05n {vdd} 1000n {vdd} 1000.05n 0 1100n 0 1100.05n {vdd})
vbit_park bit_park 0 pwl(0 {vdd} 100n {vdd} 100.05n 0 300n 0 300.05n {vdd} 400n {vdd} 400.05n 0)
vbit_s1 bit_s1 0 pwl(0 {vdd} 800n {vdd} 800.05n 0)
vbit_s0 bit_s0 0 pwl(0 0 600n 0 600.05n {vdd})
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

.control
save v(vctrl) v(xcp.sp) v(xcp.sn) v(xcp.dummy) v(ib) v(en) v(park) @m.xcp.xup.msky130_fd_pr__pfet_01v8[id] @m.xcp.xdn.msky130_fd_pr__nfet_01v8[id]
tran 20p 1300n 0 50p
let i_up = @m.xcp.xup.msky130_fd_pr__pfet_01v8[id]
let i_dn = @m.xcp.xdn.msky130_fd_pr__nfet_01v8[id]
set wr_singlescale
set wr_vecnames
wrdata pump_start.txt i_up i_dn v(vctrl) v(xcp.sp) v(xcp.sn) v(xcp.dummy) v(ib)
.endc
.end
