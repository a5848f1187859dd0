* Loop bench: operating point of the oscillator with its bias, divider and detector at the
* preset, as the whole loop's start state for the oscillator's nodes
.include cells_and_corner.spice
.include @TOP@/vco.spice
.include @STDCELLS@

* SUPPLY, BIAS AND BITS
vdd vdd 0 {vdd}
vctl vctrl 0 @VSET@
xtie 0 0 vdd vdd hi lo sky130_fd_sc_hd__conb_1
xbias vdd 0 hi ib_cp ib_vco ib_cml ib_c2c ib_pd ib_reg bias_beta
xd_cp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd_c2c ib_c2c ib_c2c 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd_reg ib_reg ib_reg 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
@BITS@

* OSCILLATOR, DIVIDER AND DETECTOR
* Instance names as in the top level and the clock path, so their nodes carry over
xvco vdd 0 vctrl ib_vco ib_vco t4 t3 t2 t1 t0 c5 c4 c3 c2 c1 c0 hi ap an vco
vdivclk vddclk 0 {0.85*vdd}
xdiv vddclk 0 ap an ib_cml qp qn div_cml2
xpeak vdd 0 ap an ib_pd amp_hi peak_det

* Newton starts from the slow nodes' levels in the preset's settled oscillator run. From zero,
* or by gmin stepping, the tap stacks lose their conductance under their mirrors and the slices
* biased from tap3 swing far enough negative that the kit varactor's cosh overflows (ff_cold).
.include @NODESETS@
.options method=trap klu
.control
op
set wr_singlescale
set wr_vecnames
wrdata loop_vco_op.txt all
.endc
.end
