* Model bench: delay of the output and fb paths against steps of vddclk and of vdd
.include cells_and_corner.spice
.include @TOP@/clkpath.spice
.include @STDCELLS@

* SUPPLY, BIAS AND RAIL
* vdd and the bench rail step through the levels the bench writes. The rail comes from a bench
* source through a kit resistor bank (about 33 ohm) with 9 pF of kit MIM, so each path is
* measured against its own rail.
vdd vdd 0 pwl(@VDD_PWL@)
ven en_in 0 {vdd}
xbufen en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xbias vdd 0 en ib_cp ib_vco ib_cml ib_c2c ib_pd ib_reg bias_beta
xlcp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=2 ad=0.29 as=0.29 pd=2.29 ps=2.29
xlvco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=2 ad=0.29 as=0.29 pd=2.29 ps=2.29
xlpd ib_pd ib_pd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=2 ad=0.29 as=0.29 pd=2.29 ps=2.29
xlreg ib_reg ib_reg 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=2 ad=0.29 as=0.29 pd=2.29 ps=2.29
vclksrc clksrc 0 pwl(@VDDCLK_PWL@)
xrclk1 clksrc vddclk 0 sky130_fd_pr__res_high_po_1p41 l=0.5
xrclk2 clksrc vddclk 0 sky130_fd_pr__res_high_po_1p41 l=0.5
xrclk3 clksrc vddclk 0 sky130_fd_pr__res_high_po_1p41 l=0.5
xrclk4 clksrc vddclk 0 sky130_fd_pr__res_high_po_1p41 l=0.5
xrclk5 clksrc vddclk 0 sky130_fd_pr__res_high_po_1p41 l=0.5
xrclk6 clksrc vddclk 0 sky130_fd_pr__res_high_po_1p41 l=0.5
xrclk7 clksrc vddclk 0 sky130_fd_pr__res_high_po_1p41 l=0.5
xrclk8 clksrc vddclk 0 sky130_fd_pr__res_high_po_1p41 l=0.5
xrclk9 clksrc vddclk 0 sky130_fd_pr__res_high_po_1p41 l=0.5
xrclk10 clksrc vddclk 0 sky130_fd_pr__res_high_po_1p41 l=0.5
xrclk11 clksrc vddclk 0 sky130_fd_pr__res_high_po_1p41 l=0.5
xrclk12 clksrc vddclk 0 sky130_fd_pr__res_high_po_1p41 l=0.5
xcdec1 vddclk 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdec2 vddclk 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdec3 vddclk 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdec4 vddclk 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdec5 vddclk 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* TANK DRIVE AND TIMING REFERENCES
* 4 GHz, 0.65 V a side at a 0.75 V common mode through about 200 ohm a side. The 1 GHz and
* 125 MHz bench sines rise through zero with the drive, so they mark the tank's edges at the
* output and fb rates.
vsp sp 0 sin(0.75 0.65 4e9 0 0 0)
vsn sn 0 sin(0.75 0.65 4e9 0 0 180)
xrp1 sp ckp 0 sky130_fd_pr__res_high_po_1p41 l=0.5
xrp2 sp ckp 0 sky130_fd_pr__res_high_po_1p41 l=0.5
xrn1 sn ckn 0 sky130_fd_pr__res_high_po_1p41 l=0.5
xrn2 sn ckn 0 sky130_fd_pr__res_high_po_1p41 l=0.5
vref1g ref1g 0 sin(0 1 1e9)
vref125 ref125 0 sin(0 1 125e6)

* CHAIN AND ITS LOADS
x1 vdd vddclk 0 ckp ckn ib_cml ib_c2c clk1g fb tap clkpath
xcload clk1g 0 sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
cwpin clk1g 0 20f $ wire load, about 200 um of met3 to the converter
xfffb fb 0 vdd 0 0 vdd vdd qfb sky130_fd_sc_hd__dfrtp_1
xfftap tap 0 vdd 0 0 vdd vdd qtap sky130_fd_sc_hd__dfrtp_1

.ic v(x1.qp)=1.6 v(x1.qn)=1.2
.options method=trap
.tran 5p @STOP@ 0 5p
.control
set wr_singlescale
set wr_vecnames
run
wrdata model_clk_push.txt v(ref1g) v(ref125) v(clk1g) v(fb) v(vdd)
.endc
.end
