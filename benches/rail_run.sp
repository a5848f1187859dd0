* Rail bench: power-up with settle
.include cells_and_corner.spice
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
xrcml ibcml ibcml 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrc2c ibc2c ibc2c 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrpd ibpd ibpd 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* RAIL
xrail vddreg 0 ibreg en settle vddclk reg_clk

* LOAD
* The static resistors as in the steady run. The toggling cells are replaced by a current that
* scales with vddclk and equals their measured mean at the steady rail, which lets this run take
* nanosecond steps.
xrl1 vddclk 0 0 sky130_fd_pr__res_high_po_1p41 l=5
xrl2 vddclk 0 0 sky130_fd_pr__res_high_po_1p41 l=5
xrl3 vddclk 0 0 sky130_fd_pr__res_high_po_1p41 l=5
xrl4 vddclk 0 0 sky130_fd_pr__res_high_po_1p41 l=5
bswitch vddclk 0 i={@ISWITCH@*v(vddclk)/@VSTEADY@}

* xmu below 0.5 damps the step-to-step ringing of the trapezoidal rule on stiff logic nodes.
.option method=trap xmu=0.495

.control
tran 1n 4u 0 2n
set wr_singlescale
set wr_vecnames
wrdata rail_tran.txt v(vddclk) v(settle) v(xrail.ref) v(xrail.gate)
.endc
.end
