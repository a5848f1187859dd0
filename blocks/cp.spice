.subckt cp vdd vss ib up upb dn dnb park en isel1 isel0 vctrl
* Junction areas: nf=1 uses ad=as=0.29*W and pd=ps=2*(W+0.29); even nf halves
* them to ad=as=0.145*W and pd=ps=W+0.29.

* CONTROL DECODE
xpark_b park vss vss vdd vdd park_b sky130_fd_sc_hd__inv_1
xrun en park_b vss vss vdd vdd run sky130_fd_sc_hd__and2_1
xsel0 run isel0 vss vss vdd vdd run0 sky130_fd_sc_hd__and2_1
xsel1 run isel1 vss vss vdd vdd run1 sky130_fd_sc_hd__and2_1
xrun_b run vss vss vdd vdd run_b sky130_fd_sc_hd__inv_1
xrun0_b run0 vss vss vdd vdd run0_b sky130_fd_sc_hd__inv_1
xrun1_b run1 vss vss vdd vdd run1_b sky130_fd_sc_hd__inv_1
* The park switch follows park alone, because the logic holds the pump off (en low) through
* every calibration step while park keeps vctrl at mid-rail.
xhold park vss vss vdd vdd hold sky130_fd_sc_hd__buf_1
xhold_b hold vss vss vdd vdd hold_b sky130_fd_sc_hd__inv_1

* REFERENCE
xref ib ib sref vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=2 ad=1.45 as=1.45 pd=10.29 ps=10.29 $ 10 uA diode, 5 um fingers, gm/ID about 12
xref_sw sref vdd vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=0.725 pd=5.29 ps=5.29 $ always on, matches the segment switches
xfeed pg ib sfeed vss sky130_fd_pr__nfet_01v8 w=10.1 l=4 nf=2 ad=1.4645 as=1.4645 pd=10.39 ps=10.39 $ 1% over, centres the up/dn error at vctrl 0.9 V
xfeed_sw sfeed run vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=0.725 pd=5.29 ps=5.29 $ as xref_sw
xpref pg pg spref vdd sky130_fd_pr__pfet_01v8 w=24 l=2 nf=2 ad=3.48 as=3.48 pd=24.29 ps=24.29 $ 10 uA diode, same density as the source segments
xpref_sw spref vss vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=2 ad=3.48 as=3.48 pd=24.29 ps=24.29 $ always on, matches the segment switches

* SINK SEGMENTS
xn0 sn ib sn0 vss sky130_fd_pr__nfet_01v8 w=100 l=4 nf=20 ad=14.5 as=14.5 pd=100.29 ps=100.29 $ base 100 uA, ratio 10 to the diode
xn0_sw sn0 run vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=20 ad=7.25 as=7.25 pd=50.29 ps=50.29 $ same density as xref_sw
xn1 sn ib sn1 vss sky130_fd_pr__nfet_01v8 w=50 l=4 nf=10 ad=7.25 as=7.25 pd=50.29 ps=50.29 $ isel0, one 50 uA unit
xn1_sw sn1 run0 vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.15 nf=10 ad=3.625 as=3.625 pd=25.29 ps=25.29 $ as xn0_sw, one unit
xn2 sn ib sn2 vss sky130_fd_pr__nfet_01v8 w=100 l=4 nf=20 ad=14.5 as=14.5 pd=100.29 ps=100.29 $ isel1, two units
xn2_sw sn2 run1 vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=20 ad=7.25 as=7.25 pd=50.29 ps=50.29 $ as xn0_sw

* SOURCE SEGMENTS
xp0 sp pg sp0 vdd sky130_fd_pr__pfet_01v8 w=240 l=2 nf=20 ad=34.8 as=34.8 pd=240.29 ps=240.29 $ base 100 uA, ratio 10 to the diode
xp0_sw sp0 run_b vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=20 ad=34.8 as=34.8 pd=240.29 ps=240.29 $ same density as xpref_sw
xp1 sp pg sp1 vdd sky130_fd_pr__pfet_01v8 w=120 l=2 nf=10 ad=17.4 as=17.4 pd=120.29 ps=120.29 $ isel0, one 50 uA unit
xp1_sw sp1 run0_b vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=10 ad=17.4 as=17.4 pd=120.29 ps=120.29 $ as xp0_sw, one unit
xp2 sp pg sp2 vdd sky130_fd_pr__pfet_01v8 w=240 l=2 nf=20 ad=34.8 as=34.8 pd=240.29 ps=240.29 $ isel1, two units
xp2_sw sp2 run1_b vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=20 ad=34.8 as=34.8 pd=240.29 ps=240.29 $ as xp0_sw

* STEERING SWITCHES
xup vctrl gup sp vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=2.9 pd=20.29 ps=20.29 $ 250 uA with 0.2 V across it at vctrl 0.9 V
xup_dummy dummy gup_dummy sp vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=2.9 pd=20.29 ps=20.29 $ matches xup
xdn vctrl gdn sn vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=0.87 pd=6.29 ps=6.29 $ 250 uA with 0.15 V across it, a cascode near 1.4 V
xdn_dummy dummy gdn_dummy sn vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=0.87 pd=6.29 ps=6.29 $ matches xdn

* SWITCH DRIVERS
* Each pair is driven make-before-break. Cross-coupled nands keep one gate of every
* pair fully on while the other moves, because with plain inverters both switches of
* a pair were off near the crossing and sp and sn slewed, which cost -18 fC per cycle.
* The PMOS gates take one inverter more than the NMOS gates. An inv_2 there gives the
* up and dn pulses equal width at tt (inv_4 left +2.3 fC per cycle).
xlatch_up upb latch_dummy vss vss vdd vdd latch_up sky130_fd_sc_hd__nand2_2
xlatch_up_dummy up latch_up vss vss vdd vdd latch_dummy sky130_fd_sc_hd__nand2_2
xdrive_up latch_up vss vss vdd vdd gup sky130_fd_sc_hd__inv_2
xdrive_up_dummy latch_dummy vss vss vdd vdd gup_dummy sky130_fd_sc_hd__inv_2
xlatch_dn dnb gdn_dummy vss vss vdd vdd gdn sky130_fd_sc_hd__nand2_2
xlatch_dn_dummy dn gdn vss vss vdd vdd gdn_dummy sky130_fd_sc_hd__nand2_2

* REPLICA BUFFER
* While one switch is held on, the dummy node carries the whole segment current of the
* other side. The tail is therefore 400 uA, above the 280 uA that isel 11 reaches at
* ss_hot, so the dummy node and with it sp and sn stay at vctrl for a 4 ns error.
xin_p bd1 vctrl btail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=5.8 pd=40.29 ps=40.29 $ lvt for headroom under the tail, gm about 3 mS
xin_n dummy dummy btail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=5.8 pd=40.29 ps=40.29 $ matches xin_p
xld_d bd1 bd1 vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.5 nf=24 ad=17.4 as=17.4 pd=120.29 ps=120.29 $ mirror load, wide so the dummy node still reaches vctrl = 1.4 V
xld dummy bd1 vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.5 nf=24 ad=17.4 as=17.4 pd=120.29 ps=120.29 $ matches xld_d
xtail btail ib stail vss sky130_fd_pr__nfet_01v8 w=400 l=4 nf=80 ad=58 as=58 pd=400.29 ps=400.29 $ 400 uA tail, ratio 40
xtail_sw stail run vss vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=80 ad=29 as=29 pd=200.29 ps=200.29 $ same density as xref_sw
xcdummy dummy vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF holds dummy through switching

* PARK DIVIDER
xrtop vdd mid vss sky130_fd_pr__res_high_po_0p35 l=38 $ 40 kohm, 22 uA while parked
xrbot mid foot vss sky130_fd_pr__res_high_po_0p35 l=38 $ matches xrtop
xfoot foot hold vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=0.58 pd=4.29 ps=4.29 $ off unless parked
xpark_n vctrl hold mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=0.58 pd=4.29 ps=4.29 $ lvt, mid-rail sits near both thresholds
xpark_p vctrl hold_b mid vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 ad=0.58 as=0.58 pd=4.29 ps=4.29 $ lvt pfet has no 0.15 um length

* WIRE LOADS
cw_vctrl vctrl vss 10f $ wire load, about 100 um of met3 to the filter and the cores
cw_ib ib vss 5f $ wire load, about 50 um of met2 from the bias
cw_up up vss 1f $ wire load, about 10 um of met1
cw_upb upb vss 1f $ wire load, about 10 um of met1
cw_dn dn vss 1f $ wire load, about 10 um of met1
cw_dnb dnb vss 1f $ wire load, about 10 um of met1
cw_park park vss 2f $ wire load, about 20 um of met1
cw_en en vss 2f $ wire load, about 20 um of met1
cw_isel1 isel1 vss 2f $ wire load, about 20 um of met1
cw_isel0 isel0 vss 2f $ wire load, about 20 um of met1
.ends cp
