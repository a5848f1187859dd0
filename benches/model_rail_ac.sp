* Model bench: supply gain of the clock rail at the tone frequencies, with the steady load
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
* The static resistors, the toggling cells as a current that scales with vddclk, and the six
* inv_4 cells with their loads at rest, as in the rail bench
xrl1 vddclk 0 0 sky130_fd_pr__res_high_po_1p41 l=5
xrl2 vddclk 0 0 sky130_fd_pr__res_high_po_1p41 l=5
xrl3 vddclk 0 0 sky130_fd_pr__res_high_po_1p41 l=5
xrl4 vddclk 0 0 sky130_fd_pr__res_high_po_1p41 l=5
bswitch vddclk 0 i={@ISWITCH@*v(vddclk)/@VSTEADY@}
xinv1 0 0 0 vddclk vddclk out1 sky130_fd_sc_hd__inv_4
xinv2 0 0 0 vddclk vddclk out2 sky130_fd_sc_hd__inv_4
xinv3 0 0 0 vddclk vddclk out3 sky130_fd_sc_hd__inv_4
xinv4 0 0 0 vddclk vddclk out4 sky130_fd_sc_hd__inv_4
xinv5 0 0 0 vddclk vddclk out5 sky130_fd_sc_hd__inv_4
xinv6 0 0 0 vddclk vddclk out6 sky130_fd_sc_hd__inv_4
xcl1 out1 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcl2 out2 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcl3 out3 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcl4 out4 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcl5 out5 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcl6 out6 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

.control
set wr_singlescale
set wr_vecnames
foreach tone @TONES@
  ac lin 1 $tone $tone
  let rail_gain = mag(v(vddclk))
  echo "$tone" "$&rail_gain" >> model_rail_gain.txt
end
.endc
.end
