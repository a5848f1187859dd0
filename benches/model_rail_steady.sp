* Model bench: clock rail with its switching load, for the load current
.include cells_and_corner.spice
.include @STDCELLS@

vsreg vddreg 0 dc {vdd}
vsbias vddbias 0 dc {vdd}
xbufen vddbias 0 0 vddbias vddbias en sky130_fd_sc_hd__buf_2
xbufset 0 0 0 vddbias vddbias settle sky130_fd_sc_hd__buf_2

* BIAS WITH ITS OTHER RECEIVERS
xbias vddbias 0 en ibcp ibvco ibcml ibc2c ibpd ibreg bias_beta
xrcp ibcp ibcp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrvco ibvco ibvco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrcml ibcml ibcml 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrc2c ibc2c ibc2c 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrpd ibpd ibpd 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

xrail vddreg 0 ibreg en settle vddclk reg_clk

* LOAD
* Four 1.4 um resistors (about 360 ohm) stand for the static part of the clock path, and six
* inv_4 cells toggle at 2 GHz into 50 fF each, their input edges through 50 ohm, as in the rail
* bench
xrl1 vddclk 0 0 sky130_fd_pr__res_high_po_1p41 l=5
xrl2 vddclk 0 0 sky130_fd_pr__res_high_po_1p41 l=5
xrl3 vddclk 0 0 sky130_fd_pr__res_high_po_1p41 l=5
xrl4 vddclk 0 0 sky130_fd_pr__res_high_po_1p41 l=5
vmswitch switch vddclk 0
vclk clk 0 pulse(0 {0.85*vdd} 1n 40p 40p 210p 500p)
rclk clk clkin 50
xinv1 clkin 0 0 switch switch out1 sky130_fd_sc_hd__inv_4
xinv2 clkin 0 0 switch switch out2 sky130_fd_sc_hd__inv_4
xinv3 clkin 0 0 switch switch out3 sky130_fd_sc_hd__inv_4
xinv4 clkin 0 0 switch switch out4 sky130_fd_sc_hd__inv_4
xinv5 clkin 0 0 switch switch out5 sky130_fd_sc_hd__inv_4
xinv6 clkin 0 0 switch switch out6 sky130_fd_sc_hd__inv_4
xcl1 out1 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcl2 out2 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcl3 out3 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcl4 out4 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcl5 out5 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcl6 out6 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* xmu below 0.5 damps the step-to-step ringing of the trapezoidal rule on stiff logic nodes.
.option method=trap xmu=0.495

.control
tran 10p 6n 0 10p
set wr_singlescale
set wr_vecnames
wrdata model_rail_steady.txt v(vddclk) i(vmswitch)
.endc
.end
