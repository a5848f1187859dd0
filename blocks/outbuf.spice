* Output clock buffer, tapered on vddclk and finished by one driver on vdd for a full-swing pin.

* Junction areas: nf=1 takes ad=as=0.29*W and pd=ps=2*(W+0.29). Even nf shares the inner
* diffusions, so ad=as=0.145*W and pd=ps=W+0.29.

.subckt outbuf vdd vddclk vss in out

* VDDCLK TAPER
xp1 a1 in vddclk vddclk sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ light load on the 1 GHz node
xn1 a1 in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 a2 a1 vddclk vddclk sky130_fd_pr__pfet_01v8 w=13 l=0.15 nf=2 ad=1.885 as=1.885 pd=13.29 ps=13.29 $ fanout 6, its rise with the split stage sets the pin duty near 50%
xn2 a2 a1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=0.87 pd=6.29 ps=6.29

* SPLIT GATE DRIVE
* Each driver device has its own inverter, sized so that the NMOS gate rises before the PMOS
* gate and falls after it. The PMOS gate's rise pushes its channel charge into the pin, and
* with one shared gate this lifted the pin 78 mV above vdd at ff_cold, over the 1.95 V device
* limit. The NMOS now conducts before that charge arrives and takes it to vss. The overlap
* costs some crowbar current on both edges.
xp3p a3 a2 vddclk vddclk sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=4.35 pd=30.29 ps=30.29 $ fanout 4 from a2 and 2.2 into the PMOS, for a slow PMOS gate rise
xn3p a3 a2 vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=4 ad=2.61 as=2.61 pd=18.29 ps=18.29 $ fast PMOS gate fall
xp3n a3n a2 vddclk vddclk sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=20.29 ps=20.29 $ fanout 1.4 into the NMOS, for a fast NMOS gate rise
xn3n a3n a2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.29 ps=8.29 $ slow NMOS gate fall holds the pin down while the PMOS turns on

* VDD DRIVER
* The driver's gates swing from vss to vddclk, so it is its own level shift and the only stage on
* vdd. Its PMOS is high-threshold because 0.15*VDD of source-gate voltage is left when it is
* off: svt leaked up to 0.27 mA with ff devices at 125 C, hvt leaves under 3 uA.
* Fingers of 7.5 um: the kit model takes 5 um fingers into a bin that doubles the rise time
* with ff devices at -40 C.
xp4 out a3 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=105 l=0.15 nf=14 ad=15.225 as=15.225 pd=105.29 ps=105.29 $ rise about 85 ps into the pin at ss_hot
xn4 out a3n vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=5.8 as=5.8 pd=40.29 ps=40.29 $ low threshold: gate at only 1.45 V at ss_hot, and it must conduct early

* WIRE LOADS
cw_out out vss 10f $ wire load, about 100 um of met3 to the pad
cw_in in vss 2f $ wire load, about 20 um of met2 from the first TSPC stage

.ends outbuf
