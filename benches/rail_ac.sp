* Rail bench: supply rejection and dropout at the clock path's measured load
.include cells_and_corner.spice
.include @STDCELLS@

vsreg vddreg 0 dc {vdd} ac 1
vsbias vddbias 0 dc {vdd}
xbufen vddbias 0 0 vddbias vddbias en sky130_fd_sc_hd__buf_2
xbufset 0 0 0 vddbias vddbias settle sky130_fd_sc_hd__buf_2
xbias vddbias 0 en ibcp ibvco ibcml ibc2c ibpd ibreg bias_beta
xrcp ibcp ibcp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrvco ibvco ibvco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrcml ibcml ibcml 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrc2c ibc2c ibc2c 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrpd ibpd ibpd 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrail vddreg 0 ibreg en settle vddclk reg_clk

* LOAD
* The clock path's current at this corner, @ILOAD@ A, as this bench measured it idle or at
* 4.6 GHz. A constant current adds no conductance to the
* rail, which would soften the rejection peak. The idle clock path itself is left out here,
* because with it ngspice finds the operating point only by a pseudo-transient that cannot
* wait for the 40 us reference filter.
vmload vddclk load 0
iload load 0 @ILOAD@

.options klu
.control
op
let vds = @m.xrail.xmpass.msky130_fd_pr__pfet_01v8[vds]
let vdsat = @m.xrail.xmpass.msky130_fd_pr__pfet_01v8[vdsat]
let vddclk_dc = v(vddclk)
let pin = -v(vddreg)*i(vsreg)
print vds vdsat vddclk_dc pin > @TAG@_op.txt
ac dec 40 100k 50Meg
let gain = db(v(vddclk))
meas ac worst_gain_db max gain
print worst_gain_db > @TAG@_psrr.txt
.endc
.end
