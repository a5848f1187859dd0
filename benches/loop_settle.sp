Loop bench: settling run with the phase-domain oscillator and divider
.include cells_and_corner.spice
.include @TOP@/loop_core.spice
.include @BENCHES@/standin/vco_div.spice
.include @STDCELLS@
.param ref_delay=@ARM@ pump_at=@ARM@ release=@ARM@ vset=@VSET@
.include @BENCHES@/loop_drive.sp

* LOOP CORE
* Bias, clock rail, PFD, pump and filter on transistors, isel 10
xcore vdd 0 ref fb vctrl late vddclk hi settle park cp_en hi lo ib_vco ib_cml ib_c2c ib_pd loop_core

* BIAS AND RAIL LOADS
* Kit diodes stand for the oscillator, clock path and detector bias inputs, and the clock path's
* mean current on the rail, read from the transistor pre-run, scales with vddclk
xrvco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrcml ib_cml ib_cml 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrc2c ib_c2c ib_c2c 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrpd ib_pd ib_pd 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
bload vddclk 0 i={@ILOAD@ * v(vddclk) / (0.85 * vdd)}

* STAND-IN AND FB SHIFTER
xosc vctrl fb_clk vddclk 0 vco_div_standin f0=@TARGET_HZ@ kvco=@KVCO@ v0=@VSET@ rise=@RISE@
+ cload=@CLOAD@
xshift vdd vddclk 0 fb_clk fb level_up
.ic v(vctrl)=@VSET@ v(xcore.xlpf.zero)=@VSET@ v(xosc.phase)=0

* The step limit is the run's cost: about 200 steps a reference cycle, each loading some 600
* transistors of the loop core. It leaves the static error about 1.5 fC of pump charge (7 ps at
* tt) more negative than a converged step (loop failure notes).
.options method=trap klu
.tran 20p @LIMIT@ 0 40p
.control
set wr_singlescale
set wr_vecnames
save v(ref) v(fb) v(vctrl)
stop when time > @PAUSE@
run

* STOPS
* As in loop_transistor.sp; the bench also lets the run go on a window at a time until settled
repeat @PAUSES@
  wrdata @OUT@.txt v(ref) v(fb) v(vctrl)
  shell sh @OUT@.pause
  delete all
  source @OUT@.resume
end
.endc
.end
