* Output clock buffer, tapered on vddclk and finished by one driver on vdd for a full-swing pin.

* Junction areas: nf=1 takes ad=as=0.29*W and pd=ps=2*(W+0.29). Even nf shares the inner
* diffusions, so ad=as=0.145*W and pd=ps=W+0.29.

.subckt outbuf vdd vddclk vss in out

* VDDCLK TAPER
xp1 a1 in vddclk vddclk sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ light load on the 1 GHz node
xn1 a1 in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 a2 a1 vddclk vddclk sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.29 ps=12.29 $ fanout 6
xn2 a2 a1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=0.87 pd=6.29 ps=6.29
xp3 a3 a2 vddclk vddclk sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=6.96 pd=48.29 ps=48.29 $ fanout 3.8, then 2.5 into the driver
xn3 a3 a2 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=20.29 ps=20.29 $ weak fall pulls the pin duty back toward 50%

* VDD DRIVER
* The driver's gates swing from vss to vddclk, so it is its own level shift and the only stage on
* vdd. Its PMOS is high-threshold because 0.15*VDD of source-gate voltage is left when it is
* off: svt leaked up to 0.27 mA with ff devices at 125 C, hvt leaves under 3 uA.
* Fingers of 7.5 um: the kit model takes 5 um fingers into a bin that doubles the rise time
* with ff devices at -40 C.
xp4 out a3 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=120 l=0.15 nf=16 ad=17.4 as=17.4 pd=120.29 ps=120.29 $ rise about 85 ps into the pin at ss_hot
xn4 out a3 vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=6.96 pd=48.29 ps=48.29 $ gate at only 1.45 V at ss_hot

* WIRE LOADS
cw_out out vss 10f $ wire load, about 100 um of met3 to the pad
cw_in in vss 2f $ wire load, about 20 um of met2 from the first TSPC stage

.ends outbuf
