* Output clock buffer, tapered on vddclk and finished on vdd for a full-swing pin.

* Junction areas: nf=1 takes ad=as=0.29*W and pd=ps=2*(W+0.29). Even nf shares the inner
* diffusions, so ad=as=0.145*W and pd=ps=W+0.29.

.subckt outbuf vdd vddclk vss in out

* VDDCLK TAPER
xp1 a1 in vddclk vddclk sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ light load on the 1 GHz node
xn1 a1 in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 a2 a1 vddclk vddclk sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=0.87 pd=6.29 ps=6.29 $ fanout 3
xn2 a2 a1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.435 pd=3.29 ps=3.29

* LEVEL-UP CORE
* a1 and a2 are complementary, so the core needs no inverter of its own.
xnl xl a2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=0.87 pd=6.29 ps=6.29 $ twice the cross PMOS
xnr xr a1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=0.58 pd=4.29 ps=4.29 $ driven by a1, so kept light
xpl xl xr vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ xl rises a stage late, so its pull-up is strong
xpr xr xl vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VDD DRIVERS
xp3 a3 xl vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xn3 a3 xl vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.29 pd=2.29 ps=2.29
xp4 a4 a3 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=3.48 pd=24.29 ps=24.29 $ fanout 4
xn4 a4 a3 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=10.29 ps=10.29
xp5 out a4 vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=0.15 nf=16 ad=13.92 as=13.92 pd=96.29 ps=96.29 $ 78 ps edges into 330 fF at ss_hot
xn5 out a4 vss vss sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=8 ad=5.22 as=5.22 pd=36.29 ps=36.29

* WIRE LOADS
cw_out out vss 10f $ wire load, about 100 um of met3 to the pad
cw_in in vss 2f $ wire load, about 20 um of met2 from the first TSPC stage

.ends outbuf
