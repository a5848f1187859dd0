* Peak detector bench: tank amplitude ramp up then down
.include cells_and_corner.spice
.include @STDCELLS@

* SUPPLIES
vsbias vddbias 0 {vdd}
vspeak vddpeak 0 {vdd}
xbufen vddbias 0 0 vddbias vddbias en sky130_fd_sc_hd__buf_2

* BIAS WITH ITS OTHER RECEIVERS
xbias vddbias 0 en ibcp ibvco ibcml ibc2c ibpd ibreg bias_beta
xrcp ibcp ibcp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrvco ibvco ibvco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrcml ibcml ibcml 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrc2c ibc2c ibc2c 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrreg ibreg ibreg 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* TANK DRIVE
* The differential peak ramps from 0.6*VDD to 0.9*VDD and back over @RAMP@ each way, at a
* common mode of 0.75 V. Each side goes through a 1.4 um kit resistor of about 500 ohm, near
* the tank impedance at resonance.
vamp amp 0 pwl(0 {0.6*vdd} 20n {0.6*vdd} @TOP@ {0.9*vdd} @STOP@ {0.6*vdd})
bsrcp srcp 0 v={0.75 + v(amp)/2*sin(2*pi*4e9*time)}
bsrcn srcn 0 v={0.75 - v(amp)/2*sin(2*pi*4e9*time)}
xrsp srcp p 0 sky130_fd_pr__res_high_po_1p41 l=1
xrsn srcn n 0 sky130_fd_pr__res_high_po_1p41 l=1

* DETECTOR AND ITS LOGIC LOAD
xpeak vddpeak 0 p n ibpd amp_hi peak_det
xload amp_hi 0 0 vddpeak vddpeak load_out sky130_fd_sc_hd__inv_1

* KLU gives the same crossings as the default solver to the last printed digit
.option method=trap xmu=0.495 klu

.control
tran 5p @END@ 0 5p
set wr_singlescale
set wr_vecnames
wrdata peak_tran.txt v(p) v(n) v(amp_hi) v(vddpeak) i(vspeak)
.endc
.end
