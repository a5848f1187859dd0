* Beta-multiplier bias with start-up and cascoded PMOS current outputs.
* Diffusion rule: nf=1 gives ad=as=0.29*W and pd=ps=2*(W+0.29); an even nf shares the inner
* diffusions, so ad=as=0.145*W and pd=ps=W+0.29.

.subckt bias_beta vdd vss en ib_cp ib_vco ib_cml ib_c2c ib_pd ib_reg

* ENABLE
xmip enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter, static
xmin enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmoff1 vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoff2 na enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoff3 x enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CORE
* The resistor is one segment of the loop-filter geometry (0.35 x 16.1 um, 17 kohm), so the
* head and body corners cancel in Icp*R. The bulk of xm2 stays at vss on purpose, which keeps
* the slope factor out of I*R.
xm1 na na vss vss sky130_fd_pr__nfet_01v8 w=96 l=1 nf=8 ad=13.92 as=13.92 pd=96.29 ps=96.29 $ gm/ID 24 at 4 uA, weak inversion
xm2 vbp na ns vss sky130_fd_pr__nfet_01v8 w=768 l=1 nf=64 ad=111.4 as=111.4 pd=768.3 ps=768.3 $ K = 8 copies of xm1
xr1 ns vss vss sky130_fd_pr__res_high_po_0p35 l=16.1 $ 17 kohm, about 68 mV at 4 uA
xmpa xa vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=2.32 pd=16.29 ps=16.29 $ four 1 uA units, gm/ID 15
xmpca na vbc xa xa sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=2.32 pd=16.29 ps=16.29 $ cascode unit, own well
xmpb xb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=2.32 pd=16.29 ps=16.29
xmpcb vbp vbc xb xb sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=2.32 pd=16.29 ps=16.29

* CASCODE BIAS
* The drop of 51 kohm at the core current sets about 0.2 V across every mirror device.
xmpd g g vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=2.32 pd=16.29 ps=16.29 $ replica of a cascode at 4 uA
xrca g rc1 vss sky130_fd_pr__res_high_po_0p35 l=16.1
xrcb rc1 rc2 vss sky130_fd_pr__res_high_po_0p35 l=16.1
xrcc rc2 vbc vss sky130_fd_pr__res_high_po_0p35 l=16.1
xm3 vbc na vss vss sky130_fd_pr__nfet_01v8 w=96 l=1 nf=8 ad=13.92 as=13.92 pd=96.29 ps=96.29 $ copy of xm1

* START-UP
* x stays high while na is low and opens both kick devices. Once the core runs, xmsn holds x
* near 10 mV against the 0.5 uA pull-up.
xmsl x enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, under 1 uA
xmsn x na vss vss sky130_fd_pr__nfet_01v8 w=48 l=1 nf=4 ad=6.96 as=6.96 pd=48.29 ps=48.29 $ half of xm1, 2 uA capacity
xmst1 vbp x na vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmst2 vbc x vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUTS
xmpo_cp xo_cp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=10 ad=5.8 as=5.8 pd=40.29 ps=40.29 $ ten units, 10 uA
xmpco_cp ib_cp vbc xo_cp xo_cp sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=10 ad=5.8 as=5.8 pd=40.29 ps=40.29
* Both oscillator cores hang their bias diodes on ib_vco, so it carries two 20 uA outputs
xmpo_vco xo_vco vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=20 ad=11.6 as=11.6 pd=80.29 ps=80.29 $ twenty units, 20 uA for core A
xmpco_vco ib_vco vbc xo_vco xo_vco sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=20 ad=11.6 as=11.6 pd=80.29 ps=80.29
xmpo_vco2 xo_vco2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=20 ad=11.6 as=11.6 pd=80.29 ps=80.29 $ 20 uA for core B
xmpco_vco2 ib_vco vbc xo_vco2 xo_vco2 sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=20 ad=11.6 as=11.6 pd=80.29 ps=80.29
xmpo_cml xo_cml vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=20 ad=11.6 as=11.6 pd=80.29 ps=80.29
xmpco_cml ib_cml vbc xo_cml xo_cml sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=20 ad=11.6 as=11.6 pd=80.29 ps=80.29
xmpo_c2c xo_c2c vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=20 ad=11.6 as=11.6 pd=80.29 ps=80.29
xmpco_c2c ib_c2c vbc xo_c2c xo_c2c sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=20 ad=11.6 as=11.6 pd=80.29 ps=80.29
xmpo_pd xo_pd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=20 ad=11.6 as=11.6 pd=80.29 ps=80.29
xmpco_pd ib_pd vbc xo_pd xo_pd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=20 ad=11.6 as=11.6 pd=80.29 ps=80.29
xmpo_reg xo_reg vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=20 ad=11.6 as=11.6 pd=80.29 ps=80.29
xmpco_reg ib_reg vbc xo_reg xo_reg sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=20 ad=11.6 as=11.6 pd=80.29 ps=80.29

* WIRE LOADS
cw_en en vss 2f $ about 20 um of met1
cw_cp ib_cp vss 15f $ about 150 um of met2 to the pump
cw_vco ib_vco vss 30f $ about 300 um of met2 to both cores
cw_cml ib_cml vss 20f $ about 200 um of met2
cw_c2c ib_c2c vss 20f $ about 200 um of met2
cw_pd ib_pd vss 20f $ about 200 um of met2
cw_reg ib_reg vss 10f $ about 100 um of met2
.ends bias_beta
