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

* RESET
* The nand alone releases the reset as soon as the first Q falls, which is before the
* master latch has cleared, and the flip-flops then ring while the clock is high. The
* two keepers hold reset_b low one and two gate delays longer without adding anything
* to the falling edge, so the up/dn overlap stays at the nand plus reset-to-Q time.
xreset q_up q_dn vss vss vdd vdd reset_b sky130_fd_sc_hd__nand2_1
xhold_1 q_up q_dn vss vss vdd vdd hold_1 sky130_fd_sc_hd__and2_1
xhold_2 hold_1 vss vss vdd vdd hold_2 sky130_fd_sc_hd__buf_1
xkeep_1 reset_b hold_1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um: outruns the nand's 1 um hvt pull-up
xkeep_2 reset_b hold_2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xkeep_1

* OUTPUT INVERTERS
xup_b q_up vss vss vdd vdd upb sky130_fd_sc_hd__inv_2
xup upb vss vss vdd vdd up sky130_fd_sc_hd__inv_2
xdn_b q_dn vss vss vdd vdd dnb sky130_fd_sc_hd__inv_2
xdn dnb vss vss vdd vdd dn sky130_fd_sc_hd__inv_2

* LATE FLAG
* up is sampled a fixed time after each ref edge and dn after each fb edge, so the flag
* holds whether the last pulse outlived the sample. The sample must follow the up pulse's
* own stretch at the slow corner (clock-to-Q plus the reset path), so the chain mixes
* long-channel gates, whose delay hardly moves over the corners, with cells that track
* the kit logic. The error at which late changes then stays near 0.8 to 1 ns.
xdelay_ref_1 ref vss vss vdd vdd ref_delay_1 sky130_fd_sc_hd__dlygate4sd3_1 $ L = 0.5 um middle stages, about 0.3 to 0.4 ns at every corner, minimum input on ref
xdelay_ref_2 ref_delay_1 vss vss vdd vdd ref_delay_2 sky130_fd_sc_hd__dlygate4sd3_1 $ as xdelay_ref_1
xdelay_ref_3 ref_delay_2 vss vss vdd vdd ref_delay_3 sky130_fd_sc_hd__clkdlybuf4s50_1 $ tracks the flip-flop's clock-to-Q over the corners
xdelay_ref_4 ref_delay_3 vss vss vdd vdd ref_delay_4 sky130_fd_sc_hd__clkdlybuf4s50_1 $ tracks the reset path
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
