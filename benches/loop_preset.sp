* Loop bench: charge the preset gate puts on vctrl when it opens, with the pump off
.include cells_and_corner.spice
.include @STDCELLS@

* SUPPLIES AND BITS
* The pump is off and not parked, so its switches hold sp and sn at the dummy node and no
* current reaches vctrl
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
xtie 0 0 vbench vbench hi lo sky130_fd_sc_hd__conb_1

* PRESET GATE, AS IN THE LOOP RUNS
* The gate opens at 20 ns
vpreset preset 0 @VSET@
vhold hold_source 0 pwl(0 {vdd} 20n {vdd} 20.05n 0)
xhold hold_source 0 0 vbench vbench hold sky130_fd_sc_hd__buf_2
xhold_b hold 0 0 vbench vbench hold_b sky130_fd_sc_hd__inv_2
xpre_n vctrl hold preset 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=10.29 ps=10.29
xpre_p vctrl hold_b preset vbench sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=2.9 pd=20.29 ps=20.29
xpre_nd vctrl hold_b vctrl 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpre_pd vctrl hold vctrl vbench sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* PUMP WITH ITS BIAS, FILTER AND THE CORES' LOAD
xbias vdd 0 hi ib ibv ibm ibc ibp ibr bias_beta
xld_v ibv ibv 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xld_m ibm ibm 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xld_c ibc ibc 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xld_p ibp ibp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xld_r ibr ibr 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xsu lo 0 0 vdd vdd up sky130_fd_sc_hd__buf_2
xsub lo 0 0 vdd vdd upb sky130_fd_sc_hd__inv_2
xsd lo 0 0 vdd vdd dn sky130_fd_sc_hd__buf_2
xsdb lo 0 0 vdd vdd dnb sky130_fd_sc_hd__inv_2
xcp vdd 0 ib up upb dn dnb lo lo hi lo vctrl cp
xfilter vctrl 0 lpf
xcores vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=@CORES_SIDE@ l=@CORES_SIDE@
.ic v(vctrl)=@VSET@ v(xfilter.zero)=@VSET@

* vctrl is read 1 ns after the gate opens, before R*C2 (about 20 ns) shares the charge with C1,
* because the pump's off-state leakage (about 0.1 uA at ss_hot) charges the filter over longer
* times
.control
tran 10p 26.37n 0 20p
meas tran vctrl_before avg v(vctrl) from=15n to=19n
meas tran vctrl_after find v(vctrl) at=21n
.endc
.end
