* Level shifter from the vddclk rail up to vdd.

* Junction areas: nf=1 takes ad=as=0.29*W and pd=ps=2*(W+0.29).

.subckt level_up vdd vddclk vss in out

* INPUT INVERTER
xpi inb in vddclk vddclk sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xni inb in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* CROSS-COUPLED CORE
xnl xl in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the PMOS, wins the fight at 1.45 V gate drive
xnr xr inb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpl xl xr vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpr xr xl vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* OUTPUT INVERTER
xpo out xl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives one flip-flop clock pin and wire
xno out xl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WIRE LOADS
cw_out out vss 5f $ wire load, about 50 um of met2 to the receiver

.ends level_up
