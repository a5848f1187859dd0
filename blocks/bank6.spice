* Six-bit binary MIM bank with differential NMOS switches.
* Junction areas: nf=1 gives ad=as=0.29*W and pd=ps=2*(W+0.29). Even nf shares the inner
* diffusions, so the areas and perimeters are halved (ad=as=0.145*W, pd=ps=W+0.29).
.subckt bank6 p n b5 b4 b3 b2 b1 b0 vss

* In the off state each switch node is held at the tank common mode through a resistor
* from its own tank node, so the switch stays off over the whole swing and no junction
* is forward biased. The resistor scales with the unit, keeping every unit's time constant
* near 10 ns and its parallel Q near 150.

* UNIT 0, 25 FF A SIDE
xcp0 p xp0 sky130_fd_pr__cap_mim_m3_1 w=3.54 l=3.54 $ 25 fF: 10 fF differential step, about 17 MHz at 4 GHz
xcn0 n xn0 sky130_fd_pr__cap_mim_m3_1 w=3.54 l=3.54
xs0 xp0 b0 xn0 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=2.32 pd=16.29 ps=16.29 $ 16 um a unit: about 55 ohm on, unit Q near 40 at 4 GHz
xdp0 xp0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, grounds the switch nodes when on
xdn0 xn0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrp0 xp0 p vss sky130_fd_pr__res_high_po_0p35 l=257 $ 240.0 kohm
xrn0 xn0 n vss sky130_fd_pr__res_high_po_0p35 l=257

* UNIT 1, 50 FF A SIDE
xcp1 p xp1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF
xcn1 n xn1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xs1 xp1 b1 xn1 vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=4.64 pd=32.29 ps=32.29 $ 2x unit 0
xdp1 xp1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdn1 xn1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrp1 xp1 p vss sky130_fd_pr__res_high_po_0p35 l=128 $ 120.0 kohm
xrn1 xn1 n vss sky130_fd_pr__res_high_po_0p35 l=128

* UNIT 2, 100 FF A SIDE
xcp2 p xp2 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ 100 fF
xcn2 n xn2 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xs2 xp2 b2 xn2 vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=16 ad=9.28 as=9.28 pd=64.29 ps=64.29 $ 4x unit 0
xdp2 xp2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdn2 xn2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrp2 xp2 p vss sky130_fd_pr__res_high_po_0p35 l=63.5 $ 60.0 kohm
xrn2 xn2 n vss sky130_fd_pr__res_high_po_0p35 l=63.5

* UNIT 3, 200 FF A SIDE
xcp3 p xp3 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF
xcn3 n xn3 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xs3 xp3 b3 xn3 vss sky130_fd_pr__nfet_01v8 w=128 l=0.15 nf=32 ad=18.56 as=18.56 pd=128.29 ps=128.29 $ 8x unit 0
xdp3 xp3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdn3 xn3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrp3 xp3 p vss sky130_fd_pr__res_high_po_0p35 l=31.3 $ 30.0 kohm
xrn3 xn3 n vss sky130_fd_pr__res_high_po_0p35 l=31.3

* UNIT 4, 400 FF A SIDE
xcp4 p xp4 sky130_fd_pr__cap_mim_m3_1 w=14.14 l=14.14 $ 400 fF
xcn4 n xn4 sky130_fd_pr__cap_mim_m3_1 w=14.14 l=14.14
xs4 xp4 b4 xn4 vss sky130_fd_pr__nfet_01v8 w=256 l=0.15 nf=64 ad=37.12 as=37.12 pd=256.29 ps=256.29 $ 16x unit 0
xdp4 xp4 b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdn4 xn4 b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrp4 xp4 p vss sky130_fd_pr__res_high_po_0p35 l=15.1 $ 15.0 kohm
xrn4 xn4 n vss sky130_fd_pr__res_high_po_0p35 l=15.1

* UNIT 5, 800 FF A SIDE
xcp5 p xp5 sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 800 fF
xcn5 n xn5 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xs5 xp5 b5 xn5 vss sky130_fd_pr__nfet_01v8 w=512 l=0.15 nf=128 ad=74.24 as=74.24 pd=512.29 ps=512.29 $ 32x unit 0
xdp5 xp5 b5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdn5 xn5 b5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrp5 xp5 p vss sky130_fd_pr__res_high_po_0p35 l=7.1 $ 7.5 kohm
xrn5 xn5 n vss sky130_fd_pr__res_high_po_0p35 l=7.1

* WIRE LOADS
cwp p vss 8f $ wire load, about 80 um of met5 along the bank
cwn n vss 8f $ wire load, about 80 um of met5 along the bank
cwb5 b5 vss 3f $ wire load, about 30 um of met1
cwb4 b4 vss 3f $ wire load, about 30 um of met1
cwb3 b3 vss 3f $ wire load, about 30 um of met1
cwb2 b2 vss 3f $ wire load, about 30 um of met1
cwb1 b1 vss 3f $ wire load, about 30 um of met1
cwb0 b0 vss 3f $ wire load, about 30 um of met1

.ends bank6
