* CML divide-by-two clocked straight from the core A tank.

* Junction areas: nf=1 takes ad=as=0.29*W and pd=ps=2*(W+0.29). Even nf shares the inner
* diffusions, so ad=as=0.145*W and pd=ps=W+0.29.

.subckt div_cml2 vddclk vss ckp ckn ib qp qn

* BIAS
* The clock common mode is only about 0.75 V, so the tail node drops to near 0.1 V and the
* tails leave saturation for part of each cycle. They cap the current at the clock peaks,
* and the latch stack sets it between them (about 0.55 mA a latch on average at tt).
xdiode ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=2 ad=0.29 as=0.29 pd=2.29 ps=2.29 $ 10 uA/um, gm/ID 11, pin near 0.8 V
xtailm tailm ib vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.3 nf=16 ad=11.6 as=11.6 pd=80.29 ps=80.29 $ 40 units, 0.8 mA ceiling
xtails tails ib vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.3 nf=16 ad=11.6 as=11.6 pd=80.29 ps=80.29

* MASTER LATCH
xrmp vddclk mp vss sky130_fd_pr__res_high_po_1p41 l=2 $ about 850 ohm, 0.37 V a side at ss_hot, where the rail is 1.45 V
xrmn vddclk mn vss sky130_fd_pr__res_high_po_1p41 l=2
xckm_t tm ckp tailm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=0.58 pd=4.29 ps=4.29 $ clock switch, 13 fF a side with its partner
xckm_h hm ckn tailm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xdm_p mn qp tm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.16 as=1.16 pd=8.29 ps=8.29 $ 8 um keeps the stack inside 1.45 V at ss_hot
xdm_n mp qn tm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.16 as=1.16 pd=8.29 ps=8.29
xhm_p mp mn hm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.16 as=1.16 pd=8.29 ps=8.29 $ loop gain gm*R near 2
xhm_n mn mp hm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.16 as=1.16 pd=8.29 ps=8.29

* SLAVE LATCH
xrsp vddclk qp vss sky130_fd_pr__res_high_po_1p41 l=2
xrsn vddclk qn vss sky130_fd_pr__res_high_po_1p41 l=2
xcks_t ts ckn tails vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xcks_h hs ckp tails vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xds_p qp mp ts vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.16 as=1.16 pd=8.29 ps=8.29
xds_n qn mn ts vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.16 as=1.16 pd=8.29 ps=8.29
xhs_p qp qn hs vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.16 as=1.16 pd=8.29 ps=8.29
xhs_n qn qp hs vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.16 as=1.16 pd=8.29 ps=8.29

* WIRE LOADS
cw_ckp ckp vss 3f $ wire load, about 30 um of met2 from the tank
cw_ckn ckn vss 3f $ wire load, about 30 um of met2 from the tank
cw_qp qp vss 2f $ wire load, about 20 um of met2 to cml2cmos
cw_qn qn vss 2f $ wire load, about 20 um of met2 to cml2cmos
cw_ib ib vss 5f $ wire load, about 50 um of met2 from the bias block

.ends div_cml2
