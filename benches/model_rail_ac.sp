* Model bench: supply gain of the clock rail at the tone frequencies, clock path load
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
* The clock path's current at this corner, @ILOAD@ A, as the model bench measured it idle or at
* 4.6 GHz. A constant current adds no conductance to the rail, which would soften the
* rejection peak.
iload vddclk 0 @ILOAD@

.control
set wr_singlescale
set wr_vecnames
foreach tone @TONES@
  ac lin 1 $tone $tone
  let rail_gain = mag(v(vddclk))
  echo "$tone" "$&rail_gain" >> @OUT@
end
.endc
.end
