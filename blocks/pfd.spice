.subckt pfd vdd vss ref fb up upb dn dnb late
* Junction areas: nf=1 uses ad=as=0.29*W and pd=ps=2*(W+0.29); even nf halves
* them to ad=as=0.145*W and pd=ps=W+0.29.

* INPUT STAGES
* ref comes from a kit inverter and fb from the level shifter, whose edge is about twice as slow,
* and the flip-flop's clock-to-Q follows its clock edge: straight on the pins, fb's flip-flop
* answered 11.6 ps later at tt. Each input therefore passes four inverters of our own before its
* clock pin. The first has a strong NMOS, so it switches low on the rising edge, where a slow edge
* gains as much as its own delay loses.
xin_ref_1 ref_1 ref vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.435 pd=3.29 ps=3.29 $ slow and fast edges within 2 ps of each other at every corner
xip_ref_1 ref_1 ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only resets the stage
xin_ref_2 ref_2 ref_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light load on the first stage
xip_ref_2 ref_2 ref_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xin_ref_3 ref_3 ref_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip_ref_3 ref_3 ref_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xin_ref_4 clk_up ref_3 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ drives one clock pin
xip_ref_4 clk_up ref_3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin_fb_1 fb_1 fb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.435 pd=3.29 ps=3.29 $ as the ref stages
xip_fb_1 fb_1 fb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xin_fb_2 fb_2 fb_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip_fb_2 fb_2 fb_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xin_fb_3 fb_3 fb_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip_fb_3 fb_3 fb_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xin_fb_4 clk_dn fb_3 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xip_fb_4 clk_dn fb_3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* FLIP-FLOPS
xtie vss vss vdd vdd high tie_low sky130_fd_sc_hd__conb_1
xff_up clk_up high reset_b vss vss vdd vdd q_up sky130_fd_sc_hd__dfrtp_1
xff_dn clk_dn high reset_b vss vss vdd vdd q_dn sky130_fd_sc_hd__dfrtp_1

* PTAT BIAS
* Weak-inversion beta multiplier: its current is k*T*ln(8)/(q*R), so it rises at hot, where the
* gates are slow, and falls at cold. Start-up as in the bias block.
xm1 na na vss vss sky130_fd_pr__nfet_01v8 w=96 l=1 nf=8 ad=13.92 as=13.92 pd=96.29 ps=96.29 $ gm/ID 24 at 4 uA, weak inversion
xm2 pb na ns vss sky130_fd_pr__nfet_01v8 w=768 l=1 nf=64 ad=111.4 as=111.4 pd=768.3 ps=768.3 $ K = 8 copies of xm1
xr1 ns vss vss sky130_fd_pr__res_high_po_0p35 l=16.1 $ 17 kohm, about 68 mV at 4 uA
xpa pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 8 uA/um, so the ramp source below is small for its current
xpb na pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches xpa
xsl x vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, under 1 uA
xsn x na vss vss sky130_fd_pr__nfet_01v8 w=48 l=1 nf=4 ad=6.96 as=6.96 pd=48.29 ps=48.29 $ half of xm1, holds x low once the core runs
xst pb x na vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kick while na is low

* RESET PATH
* When both Q are high the ramp is released and charged by a PTAT current; the pulse ends
* when the ramp crosses the threshold inverter. The ramp's share of the pulse shortens at hot
* and lengthens at cold, against the gates' share, so the pulse spreads about 1.1 times over the
* corners where kit logic spreads 1.9 times. reset_b gates both outputs as well as resetting the
* flip-flops, so the kit flip-flop's reset-to-Q no longer sets the end of the pulse. Once either
* Q falls the ramp is cleared, and reset_b rises three inverter delays later, after both Q.
xdet_n1 both_b q_up det vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdet_n2 det q_dn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdet_p1 both_b q_up vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdet_p2 both_b q_dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xramp_p ramp pb vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=5.8 pd=40.29 ps=40.29 $ 80 copies of xpa, about 170 uA at tt; a larger source hardly shortens the ramp, whose own drain then grows
xclear ramp both_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.29 pd=2.29 ps=2.29 $ holds the ramp within about 30 mV of vss; at 0.84 um the idle ramp rose near the threshold at ss_hot
xthr_n stop_1 ramp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ a wider NMOS adds more gate to the ramp than it saves in threshold
xthr_p stop_1 ramp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmid_n stop stop_1 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=2 ad=0.1885 as=0.1885 pd=1.59 ps=1.59 $ taper to the reset driver
xmid_p stop stop_1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 nf=2 ad=0.377 as=0.377 pd=2.89 ps=2.89
xend_n reset_b stop vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.58 pd=4.29 ps=4.29 $ two reset pins and four gate inputs, about 35 fF
xend_p reset_b stop vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.16 pd=8.29 ps=8.29

* OUTPUT GATES
* Q on the inner input on both sides, so up and dn rise through the same path. The gates and
* the output inverters are twice the size of nand2_2 and inv_2: with those, the pulse at ss_hot
* peaked at 1.54 V and was gone before the pump's latches had settled, and the pump read +12 fC.
xgate_up_n1 upb q_up gate_up vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 nf=2 ad=0.377 as=0.377 pd=2.89 ps=2.89 $ drive of a nand2_4
xgate_up_n2 gate_up reset_b vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 nf=2 ad=0.377 as=0.377 pd=2.89 ps=2.89
xgate_up_p1 upb q_up vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xgate_up_p2 upb reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xgate_dn_n1 dnb q_dn gate_dn vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 nf=2 ad=0.377 as=0.377 pd=2.89 ps=2.89 $ as the up gate
xgate_dn_n2 gate_dn reset_b vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 nf=2 ad=0.377 as=0.377 pd=2.89 ps=2.89
xgate_dn_p1 dnb q_dn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xgate_dn_p2 dnb reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xup upb vss vss vdd vdd up sky130_fd_sc_hd__inv_4 $ each output drives an a21oi_4 or nand3_4 input and the sampling flip-flop
xdn dnb vss vss vdd vdd dn sky130_fd_sc_hd__inv_4

* LATE FLAG
* up is sampled a fixed time after each ref edge and dn after each fb edge, so the flag
* holds whether the last pulse outlived the sample. The chain mixes long-channel gates, whose
* delay hardly moves over the corners, with cells that track the kit logic, so the error at
* which late changes stays near 0.8 to 1 ns.
xdelay_ref_1 ref vss vss vdd vdd ref_delay_1 sky130_fd_sc_hd__dlygate4sd3_1 $ L = 0.5 um middle stages, about 0.3 to 0.4 ns at every corner, minimum input on ref
xdelay_ref_2 ref_delay_1 vss vss vdd vdd ref_delay_2 sky130_fd_sc_hd__dlygate4sd3_1 $ as xdelay_ref_1
xdelay_ref_3 ref_delay_2 vss vss vdd vdd ref_delay_3 sky130_fd_sc_hd__clkdlybuf4s50_1 $ tracks the flip-flop's clock-to-Q over the corners
xdelay_ref_4 ref_delay_3 vss vss vdd vdd ref_delay_4 sky130_fd_sc_hd__clkdlybuf4s50_1 $ tracks the input stages and the gates
xdelay_ref_5 ref_delay_4 vss vss vdd vdd ref_delay_5 sky130_fd_sc_hd__dlymetal6s6s_1 $ smallest tracking step, centres the threshold
xdelay_fb_1 fb vss vss vdd vdd fb_delay_1 sky130_fd_sc_hd__dlygate4sd3_1 $ same chain as ref, so up and dn share one threshold
xdelay_fb_2 fb_delay_1 vss vss vdd vdd fb_delay_2 sky130_fd_sc_hd__dlygate4sd3_1
xdelay_fb_3 fb_delay_2 vss vss vdd vdd fb_delay_3 sky130_fd_sc_hd__clkdlybuf4s50_1
xdelay_fb_4 fb_delay_3 vss vss vdd vdd fb_delay_4 sky130_fd_sc_hd__clkdlybuf4s50_1
xdelay_fb_5 fb_delay_4 vss vss vdd vdd fb_delay_5 sky130_fd_sc_hd__dlymetal6s6s_1
xsample_up ref_delay_5 up vss vss vdd vdd sample_up sky130_fd_sc_hd__dfxtp_1 $ no reset needed, every ref edge rewrites it
xsample_dn fb_delay_5 dn vss vss vdd vdd sample_dn sky130_fd_sc_hd__dfxtp_1 $ as xsample_up, on fb
xlate sample_up sample_dn vss vss vdd vdd late sky130_fd_sc_hd__or2_1 $ late is read through the logic's synchroniser, so a slow edge is fine
* The D pin on up alone shortened the reset pulse by 3.4 ps at tt, because the output
* inverter's hvt pull-up is its weaker side. The same input stage on upb lengthens it back.
xdummy_upb upb vss vss vdd vdd upb_dummy sky130_fd_sc_hd__dlygate4sd3_1 $ input stage identical to the flip-flop's D stage
xdummy_dnb dnb vss vss vdd vdd dnb_dummy sky130_fd_sc_hd__dlygate4sd3_1 $ as xdummy_upb

* WIRE LOADS
cw_ref ref vss 3f $ wire load, about 30 um of met1
cw_fb fb vss 3f $ wire load, about 30 um of met1
cw_clk_up clk_up vss 1f $ wire load, about 10 um of met1 to the clock pin
cw_clk_dn clk_dn vss 1f $ wire load, about 10 um of met1 to the clock pin
cw_q_up q_up vss 2f $ wire load, about 20 um of met1 to the detector and the gate
cw_q_dn q_dn vss 2f $ wire load, about 20 um of met1 to the detector and the gate
cw_both_b both_b vss 1f $ wire load, about 10 um of met1
cw_ramp ramp vss 1f $ wire load, about 10 um of met1
cw_pb pb vss 2f $ wire load, about 20 um of met1 across the bias
cw_reset_b reset_b vss 3f $ wire load, about 30 um of met1 to both flip-flops and gates
cw_up up vss 4f $ wire load, about 40 um of met2 to the pump
cw_upb upb vss 4f $ wire load, about 40 um of met2 to the pump
cw_dn dn vss 4f $ wire load, about 40 um of met2 to the pump
cw_dnb dnb vss 4f $ wire load, about 40 um of met2 to the pump
cw_up_sample up vss 1f $ wire load, about 10 um of met1 to the sampling flip-flop
cw_dn_sample dn vss 1f $ wire load, about 10 um of met1 to the sampling flip-flop
cw_upb_dummy upb vss 1f $ wire load, about 10 um of met1 to the dummy gate
cw_dnb_dummy dnb vss 1f $ wire load, about 10 um of met1 to the dummy gate
cw_ref_delay_1 ref_delay_1 vss 1f $ wire load, about 10 um of met1 between abutted cells
cw_ref_delay_2 ref_delay_2 vss 1f $ as cw_ref_delay_1
cw_ref_delay_3 ref_delay_3 vss 1f $ as cw_ref_delay_1
cw_ref_delay_4 ref_delay_4 vss 1f $ as cw_ref_delay_1
cw_ref_delay_5 ref_delay_5 vss 1f $ as cw_ref_delay_1
cw_fb_delay_1 fb_delay_1 vss 1f $ as cw_ref_delay_1
cw_fb_delay_2 fb_delay_2 vss 1f $ as cw_ref_delay_1
cw_fb_delay_3 fb_delay_3 vss 1f $ as cw_ref_delay_1
cw_fb_delay_4 fb_delay_4 vss 1f $ as cw_ref_delay_1
cw_fb_delay_5 fb_delay_5 vss 1f $ as cw_ref_delay_1
cw_sample_up sample_up vss 2f $ wire load, about 20 um of met1 to the or
cw_sample_dn sample_dn vss 2f $ wire load, about 20 um of met1 to the or
cw_late late vss 15f $ wire load, about 150 um of met2 to the logic
.ends pfd
