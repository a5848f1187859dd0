* Model bench: clock rail from power-up with settle held @SETTLE_STATE@, clock path load
.include cells_and_corner.spice
.include @STDCELLS@

* SUPPLIES, 0 TO VDD IN 1 US
* bias_en follows the supply, as the logic's reset state holds it high
vsreg vddreg 0 pwl(0 0 1u {vdd})
vsbias vddbias 0 pwl(0 0 1u {vdd})
xbufen vddbias 0 0 vddbias vddbias en sky130_fd_sc_hd__buf_2
xbufset @SETTLE_INPUT@ 0 0 vddbias vddbias settle sky130_fd_sc_hd__buf_2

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
* The clock path's current at this corner, @ILOAD@ A at @VSTEADY@ V, as the model bench
* measured it idle or at 4.6 GHz, drawn as a current that scales with vddclk, so the run can
* take long steps
bload vddclk 0 i={@ILOAD@*v(vddclk)/@VSTEADY@}

* xmu below 0.5 damps the step-to-step ringing of the trapezoidal rule on stiff logic nodes.
.option method=trap xmu=0.495

.control
tran @STEP@ @STOP@ 0 @STEP@
set wr_singlescale
set wr_vecnames
wrdata @OUT@ v(vddclk)
.endc
.end
