.subckt pfd vdd vss ref fb up upb dn dnb
* Junction areas: nf=1 uses ad=as=0.29*W and pd=ps=2*(W+0.29).

* FLIP-FLOPS
xtie vss vss vdd vdd high tie_low sky130_fd_sc_hd__conb_1
xff_up ref high reset_b vss vss vdd vdd q_up sky130_fd_sc_hd__dfrtp_1
xff_dn fb high reset_b vss vss vdd vdd q_dn sky130_fd_sc_hd__dfrtp_1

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

* WIRE LOADS
cw_ref ref vss 3f $ wire load, about 30 um of met1
cw_fb fb vss 3f $ wire load, about 30 um of met1
cw_up up vss 4f $ wire load, about 40 um of met2 to the pump
cw_upb upb vss 4f $ wire load, about 40 um of met2 to the pump
cw_dn dn vss 4f $ wire load, about 40 um of met2 to the pump
cw_dnb dnb vss 4f $ wire load, about 40 um of met2 to the pump
.ends pfd
