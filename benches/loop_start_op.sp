* Loop bench: operating point of the loop core (bias, clock rail, PFD, pump, filter) with vctrl
* held at the preset, as the whole loop's start state for its slow nodes
.include cells_and_corner.spice
.include @TOP@/loop_core.spice
.include @STDCELLS@

* SUPPLIES AND BITS
* As at the start of a loop run: settle low, the pump parked and off, isel 10, ref and fb low
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
xtie 0 0 vbench vbench hi lo sky130_fd_sc_hd__conb_1

* PRESET GATE
vpreset preset 0 @VSET@
xpre_n vctrl hi preset 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=10.29 ps=10.29
xpre_p vctrl lo preset vbench sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=2.9 pd=20.29 ps=20.29
xpre_nd vctrl lo vctrl 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpre_pd vctrl hi vctrl vbench sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* LOOP CORE
* Instance name as in the top level, so its nodes carry over
xloop vdd 0 lo lo vctrl late vddclk hi lo hi lo hi lo ib_vco ib_cml ib_c2c ib_pd loop_core

* RECEIVERS
* Kit diodes stand for the oscillator, clock path and detector bias inputs. The clock path's
* mean current on the rail is a bench current that scales with vddclk, iload at 0.85 * VDD,
* because the clock path itself has no operating point without its clock.
xrvco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrcml ib_cml ib_cml 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrc2c ib_c2c ib_c2c 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrpd ib_pd ib_pd 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
bload vddclk 0 i={@ILOAD@ * v(vddclk) / (0.85 * vdd)}
xlate_load lo late hi 0 0 vbench vbench late_q sky130_fd_sc_hd__dfrtp_1

.control
op
set wr_singlescale
set wr_vecnames
wrdata loop_start_op.txt all
.endc
.end
