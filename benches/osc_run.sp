* Oscillator run @NAME@: code @CODE@, dual @DUAL@, vctrl @VCTRL@, trim @TRIM@, @STEPS@ steps a cycle
.include osc_cells.spice
.include osc_vco.spice
.include @STDCELLS@

* SUPPLIES
* One source for each path by which VDD reaches the oscillator: the cores and every other vdd
* connection (vdd, with the detector on vddp), the tails (vdd_tail), the varactor ladders
* (vdd_ladder) and the bias block (vdda). The divider runs from the clock rail, 0.85 VDD at the
* top level. The rail's regulator filters VDD from 10 kHz up, so the rail stays at the corner's
* supply whenever a run moves VDD.
vsup vdd 0 @SUPPLY_CORES@
vpeak vddp 0 @SUPPLY_CORES@
vtail vdd_tail 0 @SUPPLY_TAIL@
vladder vdd_ladder 0 @SUPPLY_LADDER@
vaux vdda 0 @SUPPLY_BIAS@
vclk vddclk 0 {0.85*vdd}
vctl vctrl 0 @VCTRL_SOURCE@

* BIAS
* ib_vco carries both cores' reference current, as at the top level. Outputs with no receiver
* here end in a kit NMOS diode.
xen 0 0 vdda vdda en_bias tie_low sky130_fd_sc_hd__conb_1
xbias vdda 0 en_bias ib_cp ib_vco ib_cml ib_c2c ib_pd ib_reg bias_beta
vsense_a ib_vco ib_a 0
vsense_b ib_vco ib_b 0
xd_ib_cp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd_ib_c2c ib_c2c ib_c2c 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd_ib_reg ib_reg ib_reg 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CONTROLS
vt4 t4 0 @T4@
vt3 t3 0 @T3@
vt2 t2 0 @T2@
vt1 t1 0 @T1@
vt0 t0 0 @T0@
vc5 c5 0 @C5@
vc4 c4 0 @C4@
vc3 c3 0 @C3@
vc2 c2 0 @C2@
vc1 c1 0 @C1@
vc0 c0 0 @C0@
vdual dual 0 @DUAL_LEVEL@

* OSCILLATOR AND CORE A LOADS
xvco vdd 0 vctrl ib_a ib_b t4 t3 t2 t1 t0 c5 c4 c3 c2 c1 c0 dual ap an vdd_tail vdd_ladder vco
xdiv vddclk 0 ap an ib_cml qp qn div_cml2
xlqp qp 0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xlqn qn 0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xpeak vddp 0 ap an ib_pd amp_hi peak_det

* START
* Either a small in-phase kick on both tanks or the settled state of an earlier run
.include @START@

* SAVED VECTORS
@SAVE@

* Straight to gmin stepping: a plain first Newton pass on the idle core B can throw the
* varactor's charge expression out of range, and ngspice logs that as an error. KLU gives the
* same waveforms as the default solver here at about 15% less time a step. xmu just under 0.5
* damps the trapezoidal rule's point-to-point ringing, which in one pump mismatch sample drove a
* varactor's inner node out of the model's range; it moves the frequency by about 0.2 MHz.
.options method=trap xmu=0.495 noopiter klu
.tran @STEP@ @STOP@ 0 @STEP@

.control
set wr_singlescale
set wr_vecnames
run
let i_osc = i(vsup) + i(vtail) + i(vladder)
wrdata @NAME@.dat v(ap) v(an) v(xvco.bp) v(xvco.bn) i_osc v(vdd) v(vctrl) v(amp_hi) i(v.xvco.xcore_a.vsense_tail) @SAVES@
.endc
.end
