* Model bench: peak detector trip from a slow amplitude ramp, up then down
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
* A 4 GHz differential sine at a 0.75 V common mode, through a 1.4 um kit resistor of about
* 500 ohm a side, near the tank's impedance at resonance. Its peak holds at @LOW@*VDD for 20 ns,
* ramps to @HIGH@*VDD over @RAMP@ and back over the same time. The run ends where amp_hi falls
* after the turn, or at @STOP@.
vamp amp 0 pwl(0 {@LOW@*vdd} 20n {@LOW@*vdd} @TURN@ {@HIGH@*vdd} @STOP@ {@LOW@*vdd})
bsrcp srcp 0 v={0.75 + v(amp)/2*sin(2*pi*4e9*time)}
bsrcn srcn 0 v={0.75 - v(amp)/2*sin(2*pi*4e9*time)}
xrsp srcp p 0 sky130_fd_pr__res_high_po_1p41 l=1
xrsn srcn n 0 sky130_fd_pr__res_high_po_1p41 l=1

* DETECTOR AND THE LOGIC'S SYNCHRONISER INPUT
xpeak vddpeak 0 p n ibpd amp_hi peak_det
xload 0 amp_hi vddpeak 0 0 vddpeak vddpeak load_q sky130_fd_sc_hd__dfrtp_1

.option method=trap xmu=0.495

.control
stop when v(amp_hi) < @HALF@ when time > @TURN@
tran 5p @STOP@ 0 5p
set wr_singlescale
set wr_vecnames
wrdata model_peak.txt v(p) v(n) v(amp_hi) v(vddpeak)
.endc
.end
