* Loop bench: the oscillator at the preset code and trim, with vctrl held as in the loop runs
.include cells_and_corner.spice
.include @TOP@/vco.spice
.include @STDCELLS@

* SUPPLY, BIAS AND BITS
vdd vdd 0 {vdd}
xtie 0 0 vdd vdd hi lo sky130_fd_sc_hd__conb_1
xbias vdd 0 hi ib_cp ib_vco ib_cml ib_c2c ib_pd ib_reg bias_beta
xd_c2c ib_c2c ib_c2c 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd_reg ib_reg ib_reg 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.include @BITS@

* OSCILLATOR, DIVIDER AND DETECTOR
* As in the oscillator bench's runs, on the clock rail's nominal level
xvco vdd 0 vctrl ib_vco ib_vco t4 t3 t2 t1 t0 c5 c4 c3 c2 c1 c0 hi ap an vco
vdivclk vddclk 0 {0.85*vdd}
xdiv vddclk 0 ap an ib_cml qp qn div_cml2
xlqp qp 0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xlqn qn 0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xpeak vdd 0 ap an ib_pd amp_hi peak_det

* VCTRL
* The preset gate held closed on the loop filter, with the pump parked, as before the release
* in the loop runs. The varactors' ripple on this node moves the frequency by a few MHz from a
* run with vctrl on an ideal source, and the park switch pulls vctrl a few mV off the preset.
vpreset preset 0 @VSET@
xpre_n vctrl hi preset 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=10.29 ps=10.29
xpre_p vctrl lo preset vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=2.9 pd=20.29 ps=20.29
xpre_nd vctrl lo vctrl 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpre_pd vctrl hi vctrl vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfilter vctrl 0 lpf
xcp vdd 0 ib_cp lo hi lo hi hi lo hi lo vctrl cp
.ic v(vctrl)=@VSET@ v(xfilter.zero)=@VSET@

* START
* The tanks and the slow nodes from a settled oscillator run
.include @START@

* Plain trapezoidal rule, as in the whole loop's runs
.options method=trap noopiter klu
.tran 5p @STOP@ 0 5p

.control
set wr_singlescale
set wr_vecnames
save v(ap) v(an) v(xvco.bp) v(xvco.bn) v(vctrl) i(vdivclk) @SAVES@
run
wrdata @OUT@.dat v(ap) v(an) v(xvco.bp) v(xvco.bn) v(vctrl) i(vdivclk) @SAVES@
.endc
.end
