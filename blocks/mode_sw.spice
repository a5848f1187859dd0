* Transmission-gate mode switches between the cores and the core B tank short.
* Junction areas: nf=1 gives ad=as=0.29*W and pd=ps=2*(W+0.29). Even nf shares the inner
* diffusions, so the areas and perimeters are halved (ad=as=0.145*W, pd=ps=W+0.29).
.subckt mode_sw pa na pb nb on onb short_b vdd vss

* TRANSMISSION GATES
xtnp pa on pb vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=6 ad=6.96 as=6.96 pd=48.29 ps=48.29 $ 48 um lvt: with the PMOS, 30 ohm at a 0.7 V common mode, 0.21 of the 145 ohm tank half
xtpp pa onb pb vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 nf=8 ad=9.28 as=9.28 pd=64.29 ps=64.29 $ carries the upper half of the swing
xtnn na on nb vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=6 ad=6.96 as=6.96 pd=48.29 ps=48.29
xtpn na onb nb vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 nf=8 ad=9.28 as=9.28 pd=64.29 ps=64.29

* TANK SHORTS
xsb pb short_b nb vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=3.48 pd=24.29 ps=24.29 $ 24 um: 20 ohm with core B idle, well below the winding reactance
xsa pa vss na vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=3.48 pd=24.29 ps=24.29 $ never on, matches xsb on core A

* GATE LINE BYPASS
* The tanks' common-mode swing reaches on and onb through the gates of the transmission gates,
* about 0.15 and 0.2 pF at twice the oscillation frequency, and the decode cells cannot hold
* the lines against it. Each line has a MIM to the rail it sits at in dual-core mode, so on
* still follows vdd, as the buffer ties it there, and onb follows vss.
xcbon on vdd sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF, ten times the gate load, so on moves by a tenth of the common mode
xcbonb onb vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF, the same for the PMOS gates on onb

* IDLE TANK CLAMPS
* With core B's tail off its tank has no DC level of its own and the operating point fails
* to converge, so short_b also ties pb and nb to vss. Core A gets the same devices, always off.
xkpb pb short_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xknb nb short_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkpa pa vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkna na vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* WIRE LOADS
cwpa pa vss 5f $ wire load, about 50 um of met5
cwna na vss 5f $ wire load, about 50 um of met5
cwpb pb vss 5f $ wire load, about 50 um of met5
cwnb nb vss 5f $ wire load, about 50 um of met5
cwon on vss 2f $ wire load, about 20 um of met1
cwonb onb vss 2f $ wire load, about 20 um of met1
cwsb short_b vss 2f $ wire load, about 20 um of met1
cwd vdd vss 5f $ wire load, about 50 um of met4 supply strap

.ends mode_sw
