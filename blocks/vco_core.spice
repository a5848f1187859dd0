* Complementary cross-coupled LC core with PMOS tail DAC and staggered varactor.
* Junction areas: nf=1 gives ad=as=0.29*W and pd=ps=2*(W+0.29). Even nf shares the inner
* diffusions, so the areas and perimeters are halved (ad=as=0.145*W, pd=ps=W+0.29).
.subckt vco_core vdd vss p n vctrl ib trim4 trim3 trim2 trim1 trim0 en

* CROSS-COUPLED PAIR
xmn1 p n vss vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=8 ad=6.96 as=6.96 pd=48.29 ps=48.29 $ 48 um: 37 uA/um at 1.8 mA, gm/ID 11, Vgs near 0.74 V sets the tank common mode
xmn2 n p vss vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=8 ad=6.96 as=6.96 pd=48.29 ps=48.29 $ as xmn1
xmp1 p n top top sky130_fd_pr__pfet_01v8_lvt w=180 l=0.35 nf=20 ad=26.1 as=26.1 pd=180.29 ps=180.29 $ 180 um: 10 uA/um at 1.8 mA, Vsg near 0.66 V leaves the tail 0.3 V at ss_hot
xmp2 n p top top sky130_fd_pr__pfet_01v8_lvt w=180 l=0.35 nf=20 ad=26.1 as=26.1 pd=180.29 ps=180.29 $ as xmp1

* BIAS INPUT AND ENABLE
xmnd ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=0.58 pd=4.29 ps=4.29 $ 20 uA diode, holds ib near 0.7 V
xmnm mirror ib vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=10 ad=2.9 as=2.9 pd=20.29 ps=20.29 $ 5x, 100 uA into the PMOS diode
xmnen pbias en mirror vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=0.58 pd=4.29 ps=4.29 $ series enable, 0.05 V drop
xmpen pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parks the tail gates at vdd when en=0
xmpd pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=2.32 pd=16.29 ps=16.29 $ 100 uA, 6 uA/um as in the tail units

* TAIL DAC, 250 UA A STEP
xmt0 top g0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=5.8 pd=40.29 ps=40.29 $ 2.5x the diode
xmt1 top g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=8 ad=11.6 as=11.6 pd=80.29 ps=80.29 $ 500 uA
xmt2 top g2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=0.5 nf=16 ad=23.2 as=23.2 pd=160.29 ps=160.29 $ 1 mA
xmt3 top g3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=320 l=0.5 nf=32 ad=46.4 as=46.4 pd=320.29 ps=320.29 $ 2 mA
xmt4 top g4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=640 l=0.5 nf=64 ad=92.8 as=92.8 pd=640.29 ps=640.29 $ 4 mA

* TAIL GATE STEERING
* A set bit passes pbias to its unit's gate, a clear bit pulls the gate to vdd.
xiv0p trimb0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xiv0n trimb0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xps0 g0 trimb0 pbias vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu0 g0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xiv1p trimb1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xiv1n trimb1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xps1 g1 trimb1 pbias vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu1 g1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xiv2p trimb2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xiv2n trimb2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xps2 g2 trimb2 pbias vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu2 g2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xiv3p trimb3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xiv3n trimb3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xps3 g3 trimb3 pbias vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu3 g3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xiv4p trimb4 trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xiv4n trimb4 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xps4 g4 trimb4 pbias vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu4 g4 trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* FIXED TANK CAP
xcf p n sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6 $ 87 fF, puts code 32 near 3.84 GHz so the bank also covers the fallback at ff_cold

* VARACTOR BIAS LADDER
* The taps come from a mirrored bias current into a ladder to vss, so they follow the bias
* block and not VDD.
xml lad3 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.2 l=0.5 nf=1 ad=0.93 as=0.93 pd=6.98 ps=6.98 $ 20 uA
xrl3 lad3 lad2 vss sky130_fd_pr__res_high_po_0p35 l=23.4 $ 22.5 kohm, tap 1.4 V
xrl2 lad2 vss vss sky130_fd_pr__res_high_po_0p35 l=50.3 $ 47.5 kohm, tap 0.95 V

* VARACTOR SLICES
* Short narrow fingers keep the well resistance down, the kit varactor falls to a Q of 2 at
* 4 GHz as a single wide device. The first slice sits on the tank common mode, the other two
* are coupled through MIM caps and biased from the ladder, which staggers their steep regions.
xvp1 p vctrl vss sky130_fd_pr__cap_var_lvt w=2 l=0.25 vm=16 $ 27 to 82 fF, Q 8 to 15 in accumulation
xvn1 n vctrl vss sky130_fd_pr__cap_var_lvt w=2 l=0.25 vm=16
xcp2 p vp2 sky130_fd_pr__cap_mim_m3_1 w=12.8 l=12.8 $ 330 fF, 4x the slice maximum
xcn2 n vn2 sky130_fd_pr__cap_mim_m3_1 w=12.8 l=12.8
xvp2 vp2 vctrl vss sky130_fd_pr__cap_var_lvt w=2 l=0.25 vm=16
xvn2 vn2 vctrl vss sky130_fd_pr__cap_var_lvt w=2 l=0.25 vm=16
xrp2 vp2 lad2 vss sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kohm, 4 ns with the slice
xrn2 vn2 lad2 vss sky130_fd_pr__res_high_po_0p35 l=10
xcp3 p vp3 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6 $ 490 fF
xcn3 n vn3 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xvp3 vp3 vctrl vss sky130_fd_pr__cap_var_lvt w=2 l=0.25 vm=24 $ weighted up for the upper end
xvn3 vn3 vctrl vss sky130_fd_pr__cap_var_lvt w=2 l=0.25 vm=24
xrp3 vp3 lad3 vss sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kohm
xrn3 vn3 lad3 vss sky130_fd_pr__res_high_po_0p35 l=10

* WIRE LOADS
cwp p vss 6f $ wire load, about 60 um of met5 to the coil
cwn n vss 6f $ wire load, about 60 um of met5 to the coil
cwc vctrl vss 5f $ wire load, about 50 um of met2
cwi ib vss 5f $ wire load, about 50 um of met2
cwt4 trim4 vss 2f $ wire load, about 20 um of met1
cwt3 trim3 vss 2f $ wire load, about 20 um of met1
cwt2 trim2 vss 2f $ wire load, about 20 um of met1
cwt1 trim1 vss 2f $ wire load, about 20 um of met1
cwt0 trim0 vss 2f $ wire load, about 20 um of met1
cwe en vss 2f $ wire load, about 20 um of met1
cwd vdd vss 10f $ wire load, about 100 um of met4 supply strap

.ends vco_core
