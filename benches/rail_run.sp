* Rail bench: power-up with settle, clock path load
* The run ends at @STOP@ s; the bench lengthens it until vddclk's last two windows agree.
.include cells_and_corner.spice
.include @TOP@/clkpath.spice
.include @STDCELLS@

* SUPPLIES, 0 TO VDD IN 1 US
vsreg vddreg 0 pwl(0 0 1u {vdd})
vsbias vddbias 0 pwl(0 0 1u {vdd})

* CONTROL BUFFERS
xbufen vddbias 0 0 vddbias vddbias en sky130_fd_sc_hd__buf_2
vset setin 0 pwl(0 0 1u {vdd} 2u {vdd} 2.0001u 0)
xbufset setin 0 0 vddbias vddbias settle sky130_fd_sc_hd__buf_2

* BIAS WITH ITS OTHER RECEIVERS
xbias vddbias 0 en ibcp ibvco ibcml ibc2c ibpd ibreg bias_beta
xrcp ibcp ibcp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrvco ibvco ibvco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrpd ibpd ibpd 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* RAIL
xrail vddreg 0 ibreg en settle vddclk reg_clk

* LOAD
* The clock path itself, idle, with its tank inputs at vss through about 200 ohm as when the
* oscillator is stopped. The rest of the load, @IEXTRA@ A at @VSTEADY@ V on vddclk, is the
* clock path's measured current at 4.6 GHz less its idle current (zero for the light load),
* drawn as a current that scales with vddclk.
x1 vddreg vddclk 0 ckp ckn ibcml ibc2c clk1g fb tap clkpath
xrp1 ckp 0 0 sky130_fd_pr__res_high_po_1p41 l=0.5
xrp2 ckp 0 0 sky130_fd_pr__res_high_po_1p41 l=0.5
xrn1 ckn 0 0 sky130_fd_pr__res_high_po_1p41 l=0.5
xrn2 ckn 0 0 sky130_fd_pr__res_high_po_1p41 l=0.5
cwpin clk1g 0 20f $ wire load, about 150 um of met3 to the converter
rwpin clk1g pin 15 $ wire resistance of the same 150 um
xcload pin 0 sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
xfffb fb 0 vddreg 0 0 vddreg vddreg qfb sky130_fd_sc_hd__dfrtp_1
xfftap tap 0 vddreg 0 0 vddreg vddreg qtap sky130_fd_sc_hd__dfrtp_1
bextra vddclk 0 i={@IEXTRA@*v(vddclk)/@VSTEADY@}

* xmu below 0.5 damps the step-to-step ringing of the trapezoidal rule on stiff logic nodes.
* The deck keeps the default solver: with KLU the idle chain's dynamic nodes powered up
* differently at ss_hot and the light load's settling read 1.929 instead of 1.965 us.
.option method=trap xmu=0.495

.control
tran @STEP@ @STOP@ 0 @TMAX@
set wr_singlescale
set wr_vecnames
wrdata @OUT@ v(vddclk) v(settle) v(xrail.ref) v(xrail.gate)
.endc
.end
