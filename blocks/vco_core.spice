* Complementary cross-coupled LC core with a replica-servoed PMOS tail DAC and a varactor in
* MIM-coupled slices biased from a diode stack.
* Junction areas: nf=1 gives ad=as=0.29*W and pd=ps=2*(W+0.29). Even nf shares the inner
* diffusions, so the areas and perimeters are halved (ad=as=0.145*W, pd=ps=W+0.29).
.subckt vco_core vdd vss p n vctrl ib trim4 trim3 trim2 trim1 trim0 en

* CROSS-COUPLED PAIR
xmn1 p n vss vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=8 ad=6.96 as=6.96 pd=48.29 ps=48.29 $ 48 um: 37 uA/um at 1.8 mA, gm/ID 11, Vgs near 0.74 V sets the tank common mode
xmn2 n p vss vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=8 ad=6.96 as=6.96 pd=48.29 ps=48.29 $ as xmn1
xmp1 p n top top sky130_fd_pr__pfet_01v8_lvt w=180 l=0.35 nf=20 ad=26.1 as=26.1 pd=180.29 ps=180.29 $ 180 um: 10 uA/um at 1.8 mA, Vsg near 0.66 V leaves the tail 0.3 V at ss_hot
xmp2 n p top top sky130_fd_pr__pfet_01v8_lvt w=180 l=0.35 nf=20 ad=26.1 as=26.1 pd=180.29 ps=180.29 $ as xmp1

* REFERENCE STACKS
* ib is mirrored into a stack of two NMOS diodes for the varactor taps and into one diode for
* the tail's reference. A diode's V_GS moves with the logarithm of its current, so neither VDD
* nor the bias current's own drift moves them much, and near 0.2 V of overdrive each V_GS
* changes little over temperature. The tail has a diode of its own, so the charge that the
* slices pass to their taps when the swing changes never reaches the tail current.
xmnd ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=0.58 pd=4.29 ps=4.29 $ 20 uA diode, holds ib near 0.78 V
xmns sink ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=1.16 pd=8.29 ps=8.29 $ 20 uA into the PMOS diode, L=2 for output resistance
xmsd sink sink vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=4 nf=8 ad=13.92 as=13.92 pd=96.29 ps=96.29 $ 0.8 uA a square, near weak inversion, so the mirror saturates from about 0.15 V; L=4 for output resistance
xmso tap3 sink vdd vdd sky130_fd_pr__pfet_01v8_lvt w=384 l=4 nf=32 ad=55.68 as=55.68 pd=384.29 ps=384.29 $ 80 uA into the tap stack
xmsr vrm sink vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=4 nf=8 ad=13.92 as=13.92 pd=96.29 ps=96.29 $ 20 uA into the tail's reference diode
xmd2 tap3 tap3 tap1 vss sky130_fd_pr__nfet_01v8_lvt w=32 l=1 nf=4 ad=4.64 as=4.64 pd=32.29 ps=32.29 $ upper diode, lvt offsets its body effect; tap3 under 1.4 V at ss_hot
xmd1 tap1 tap1 vss vss sky130_fd_pr__nfet_01v8 w=56 l=1 nf=8 ad=8.12 as=8.12 pd=56.29 ps=56.29 $ lower diode, near 0.69 V
xrt3 tap3 tap2 vss sky130_fd_pr__res_high_po_0p35 l=5 $ 5.9 kohm, tap2 half way between tap1 and tap3
xrt1 tap2 tap1 vss sky130_fd_pr__res_high_po_0p35 l=5 $ 5.9 kohm, keeps tap2 near 3 kohm
xct3 tap3 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF decoupling, about 1 ns with the stack
xct2 tap2 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF
xct1 tap1 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF
xmr1 vrm vrm vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=2 ad=0.87 as=0.87 pd=6.29 ps=6.29 $ the tail's reference diode, vrm near 0.77 V
xrrf vrm vrf vss sky130_fd_pr__res_high_po_0p35 l=53 $ 50 kohm into the sinks' 11 pF of gate, a 300 kHz corner on the bias current's supply tones

* TAIL REFERENCE CURRENT
* Degenerated long NMOS sinks from the tail's reference diode, filtered, so the reference
* follows neither VDD nor the bias current's own supply sensitivity. Their high output
* resistance keeps the current fixed while pbias moves with VDD.
xmri pref vrf sref vss sky130_fd_pr__nfet_01v8_lvt w=320 l=4 nf=32 ad=46.4 as=46.4 pd=320.29 ps=320.29 $ 0.6 uA/um, near weak inversion, leaves about 0.22 V across xrri
xrri sref vss vss sky130_fd_pr__res_high_po_0p69 l=1.5 $ 1.2 kohm, 180 uA at tt
xmvi vgs vrf svg vss sky130_fd_pr__nfet_01v8_lvt w=40 l=4 nf=4 ad=5.8 as=5.8 pd=40.29 ps=40.29 $ an eighth of xmri, 25 uA for the level shifter
xrvi svg vss vss sky130_fd_pr__res_high_po_0p69 l=19.8 $ 9.9 kohm, eight times xrri
xmnen pbias en pref vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=20.29 ps=20.29 $ series enable, under 50 mV at 200 uA
xmpen pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ parks the tail gates at vdd when en=0

* TAIL SERVO
* The replica carries the reference current with its drain held at the tail node by the
* cascode and the level shifter, so every tail unit carries a fixed multiple of the reference
* at its own V_DS, whatever VDD. The cascode's gate capacitance filters the tail node's 8 GHz
* ripple. Above the servo's bandwidth the tail gates hold their V_SG through their capacitance
* to vdd.
xmr rep pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=8 ad=9.28 as=9.28 pd=64.29 ps=64.29 $ replica, 180 uA at the units' 2.8 uA/um
xmc pbias vgs rep rep sky130_fd_pr__pfet_01v8_lvt w=256 l=1 nf=32 ad=37.12 as=37.12 pd=256.29 ps=256.29 $ cascode in its own well at 0.8 uA/um, saturated with the 0.2 V left above pbias; L=1 holds rep as pbias follows VDD
xml vgs vgs top top sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=4.64 as=4.64 pd=32.29 ps=32.29 $ level shifter, an eighth of xmc at an eighth of its current

* TAIL DAC
* A fixed part and five binary units of 150 uA at 2.8 uA/um, so one code moves the swing by
* about 3%. The fixed part keeps trim 0 under the detector's trip at the highest search codes,
* and the top code covers the fallback at ss_hot. L=1 halves the tail's output conductance at
* 0.3 to 0.4 V of V_DS, which is all that holds the tail current above the servo's bandwidth.
xmtb top pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1240 l=1 nf=124 ad=179.8 as=179.8 pd=1240.29 ps=1240.29 $ 3.5 mA fixed
xmt0 top g0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=52 l=1 nf=6 ad=7.54 as=7.54 pd=52.29 ps=52.29 $ 150 uA
xmt1 top g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=104 l=1 nf=12 ad=15.08 as=15.08 pd=104.29 ps=104.29 $ 300 uA
xmt2 top g2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=208 l=1 nf=24 ad=30.16 as=30.16 pd=208.29 ps=208.29 $ 600 uA
xmt3 top g3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=416 l=1 nf=48 ad=60.32 as=60.32 pd=416.29 ps=416.29 $ 1.2 mA
xmt4 top g4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=832 l=1 nf=96 ad=120.64 as=120.64 pd=832.29 ps=832.29 $ 2.4 mA

* TAIL GATE STEERING
* A set bit passes pbias to its unit's gate, a clear bit pulls the gate to vdd. Each pass
* device scales with its unit, so every gate follows pbias within about 1 ns.
xiv0p trimb0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xiv0n trimb0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xps0 g0 trimb0 pbias vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.29 pd=2.29 ps=2.29
xpu0 g0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xiv1p trimb1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xiv1n trimb1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xps1 g1 trimb1 pbias vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xpu1 g1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xiv2p trimb2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xiv2n trimb2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xps2 g2 trimb2 pbias vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.29 ps=8.29
xpu2 g2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xiv3p trimb3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xiv3n trimb3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xps3 g3 trimb3 pbias vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=2.32 pd=16.29 ps=16.29
xpu3 g3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xiv4p trimb4 trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xiv4n trimb4 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xps4 g4 trimb4 pbias vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=4.64 pd=32.29 ps=32.29
xpu4 g4 trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* FIXED TANK CAP
xcf p n sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6 $ 87 fF, puts code 32 near 3.84 GHz so the bank also covers the fallback at ff_cold

* VARACTOR SLICES
* Short narrow fingers keep the well resistance down, the kit varactor falls to a Q of 2 at
* 4 GHz as a single wide device. Every slice is coupled through MIM caps of four times its
* largest capacitance and biased from its own tap, which staggers the steep regions near
* vctrl 0.45, 0.8 and 1.1 V and keeps every slice off the tank common mode. The upper slice
* carries the most fingers because tap3 stops at 1.4 V.
xcp1 p vp1 sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 245 fF, 4x the slice maximum
xcn1 n vn1 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xvp1 vp1 vctrl vss sky130_fd_pr__cap_var_lvt w=2 l=0.25 vm=12 $ 20 to 62 fF, Q 8 to 15 in accumulation
xvn1 vn1 vctrl vss sky130_fd_pr__cap_var_lvt w=2 l=0.25 vm=12
xrp1 vp1 tap1 vss sky130_fd_pr__res_high_po_0p35 l=4.7 $ 5.6 kohm, 2 ns with the slice and about 1% of the tank loss
xrn1 vn1 tap1 vss sky130_fd_pr__res_high_po_0p35 l=4.7
xcp2 p vp2 sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 245 fF
xcn2 n vn2 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xvp2 vp2 vctrl vss sky130_fd_pr__cap_var_lvt w=2 l=0.25 vm=12
xvn2 vn2 vctrl vss sky130_fd_pr__cap_var_lvt w=2 l=0.25 vm=12
xrp2 vp2 tap2 vss sky130_fd_pr__res_high_po_0p35 l=4.7 $ 5.6 kohm
xrn2 vn2 tap2 vss sky130_fd_pr__res_high_po_0p35 l=4.7
xcp3 p vp3 sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 800 fF
xcn3 n vn3 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xvp3 vp3 vctrl vss sky130_fd_pr__cap_var_lvt w=2 l=0.25 vm=40 $ 67 to 205 fF
xvn3 vn3 vctrl vss sky130_fd_pr__cap_var_lvt w=2 l=0.25 vm=40
xrp3 vp3 tap3 vss sky130_fd_pr__res_high_po_0p35 l=4.7 $ 5.6 kohm
xrn3 vn3 tap3 vss sky130_fd_pr__res_high_po_0p35 l=4.7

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
