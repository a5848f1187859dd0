* Rail bench: clock path current with the oscillator stopped
.include cells_and_corner.spice
.include @TOP@/clkpath.spice
.include @STDCELLS@

* SUPPLY, BIAS AND RAIL
* The rail comes from a 0.85*VDD bench source through a kit resistor bank (about 4 ohm) with
* 9 pF of kit MIM. The operating point is the settled state, which a transient would reach
* only after the dynamic nodes of the idle TSPC stages have leaked to rest.
vdd vdd 0 {vdd}
ven en_in 0 {vdd}
xbufen en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xbias vdd 0 en ib_cp ib_vco ib_cml ib_c2c ib_pd ib_reg bias_beta
xlcp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=2 ad=0.29 as=0.29 pd=2.29 ps=2.29
xlvco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=2 ad=0.29 as=0.29 pd=2.29 ps=2.29
xlpd ib_pd ib_pd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=2 ad=0.29 as=0.29 pd=2.29 ps=2.29
xlreg ib_reg ib_reg 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=2 ad=0.29 as=0.29 pd=2.29 ps=2.29
vclksrc clksrc 0 {0.85*vdd}
xrclk1 clksrc vddclk 0 sky130_fd_pr__res_high_po_5p73 l=0.5
xrclk2 clksrc vddclk 0 sky130_fd_pr__res_high_po_5p73 l=0.5
xrclk3 clksrc vddclk 0 sky130_fd_pr__res_high_po_5p73 l=0.5
xrclk4 clksrc vddclk 0 sky130_fd_pr__res_high_po_5p73 l=0.5
xrclk5 clksrc vddclk 0 sky130_fd_pr__res_high_po_5p73 l=0.5
xrclk6 clksrc vddclk 0 sky130_fd_pr__res_high_po_5p73 l=0.5
xrclk7 clksrc vddclk 0 sky130_fd_pr__res_high_po_5p73 l=0.5
xrclk8 clksrc vddclk 0 sky130_fd_pr__res_high_po_5p73 l=0.5
xrclk9 clksrc vddclk 0 sky130_fd_pr__res_high_po_5p73 l=0.5
xrclk10 clksrc vddclk 0 sky130_fd_pr__res_high_po_5p73 l=0.5
xrclk11 clksrc vddclk 0 sky130_fd_pr__res_high_po_5p73 l=0.5
xrclk12 clksrc vddclk 0 sky130_fd_pr__res_high_po_5p73 l=0.5
xrclk13 clksrc vddclk 0 sky130_fd_pr__res_high_po_5p73 l=0.5
xrclk14 clksrc vddclk 0 sky130_fd_pr__res_high_po_5p73 l=0.5
xrclk15 clksrc vddclk 0 sky130_fd_pr__res_high_po_5p73 l=0.5
xrclk16 clksrc vddclk 0 sky130_fd_pr__res_high_po_5p73 l=0.5
xrclk17 clksrc vddclk 0 sky130_fd_pr__res_high_po_5p73 l=0.5
xrclk18 clksrc vddclk 0 sky130_fd_pr__res_high_po_5p73 l=0.5
xrclk19 clksrc vddclk 0 sky130_fd_pr__res_high_po_5p73 l=0.5
xrclk20 clksrc vddclk 0 sky130_fd_pr__res_high_po_5p73 l=0.5
xrclk21 clksrc vddclk 0 sky130_fd_pr__res_high_po_5p73 l=0.5
xrclk22 clksrc vddclk 0 sky130_fd_pr__res_high_po_5p73 l=0.5
xrclk23 clksrc vddclk 0 sky130_fd_pr__res_high_po_5p73 l=0.5
xrclk24 clksrc vddclk 0 sky130_fd_pr__res_high_po_5p73 l=0.5
xcdec1 vddclk 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdec2 vddclk 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdec3 vddclk 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdec4 vddclk 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdec5 vddclk 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* TANK AT REST
* A stopped oscillator leaves its tank at vss, seen through the drive's 200 ohm a side
xrp1 ckp 0 0 sky130_fd_pr__res_high_po_1p41 l=0.5
xrp2 ckp 0 0 sky130_fd_pr__res_high_po_1p41 l=0.5
xrn1 ckn 0 0 sky130_fd_pr__res_high_po_1p41 l=0.5
xrn2 ckn 0 0 sky130_fd_pr__res_high_po_1p41 l=0.5

* CLOCK PATH AND ITS LOADS
* The pin: 300 fF of kit MIM behind an estimated 150 um of met3 (15 ohm, 20 fF). fb and tap
* each clock a kit flip-flop.
x1 vdd vddclk 0 ckp ckn ib_cml ib_c2c clk1g fb tap clkpath
cwpin clk1g 0 20f $ wire load, about 150 um of met3 to the converter
rwpin clk1g pin 15 $ wire resistance of the same 150 um
xcload pin 0 sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
xfffb fb 0 vdd 0 0 vdd vdd qfb sky130_fd_sc_hd__dfrtp_1
xfftap tap 0 vdd 0 0 vdd vdd qtap sky130_fd_sc_hd__dfrtp_1

* gmin and source stepping fail on the chain, so the operating point comes from a 1 us
* pseudo-transient. The idle TSPC stages' dynamic nodes keep leaking after that, which at
* 125 C raises the current by about 10% over the next 30 us, so this is the lower reading. The
* deck keeps the default solver, because with KLU the same pseudo-transient left those nodes
* elsewhere and the idle current read 0.173 instead of 0.146 mA at ss_hot.
.control
optran 0 0 0 10n 1u 0
op
let iclk = -i(vclksrc)
let vib_cml = v(ib_cml)
print iclk vib_cml > rail_idle.txt
.endc
.end
