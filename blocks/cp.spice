.subckt cp vdd vss ib up upb dn dnb park en isel1 isel0 vctrl
* Junction areas: nf=1 uses ad=as=0.29*W and pd=ps=2*(W+0.29); even nf halves
* them to ad=as=0.145*W and pd=ps=W+0.29.

* CONTROL DECODE
* run only steers the switches. Every mirror, the dummy buffer and the reference run in every
* state, and the current setting steers segments at their drains, so no enable, park or
* current setting switches a mirror device's source or the mirror gate's load (R3-9, R3-15).
xpark_b park vss vss vdd vdd park_b sky130_fd_sc_hd__inv_1
xrun en park_b vss vss vdd vdd run sky130_fd_sc_hd__and2_4 $ stiff, so one latch's edges do not move the other's delay
xrun_b run vss vss vdd vdd run_b sky130_fd_sc_hd__inv_4 $ as xrun, gates the series PMOS of both a21oi
xsel0 isel0 vss vss vdd vdd sel0 sky130_fd_sc_hd__buf_1
xsel0_b sel0 vss vss vdd vdd sel0_b sky130_fd_sc_hd__inv_1
xsel1 isel1 vss vss vdd vdd sel1 sky130_fd_sc_hd__buf_1
xsel1_b sel1 vss vss vdd vdd sel1_b sky130_fd_sc_hd__inv_1
* The park switch follows park alone, because the logic holds the pump off (en low) through
* every calibration step while park keeps vctrl at mid-rail.
xhold park vss vss vdd vdd hold sky130_fd_sc_hd__buf_1
xhold_b hold vss vss vdd vdd hold_b sky130_fd_sc_hd__inv_1

* REFERENCE
xref ib ib sref vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=2 ad=1.45 as=1.45 pd=10.29 ps=10.29 $ 10 uA diode, 5 um fingers, gm/ID about 12
xref_sw sref vdd vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=0.725 pd=5.29 ps=5.29 $ always on, matches the segment switches
xfeed pg ib sfeed vss sky130_fd_pr__nfet_01v8 w=11 l=4 nf=2 ad=1.595 as=1.595 pd=11.29 ps=11.29 $ 10% over, so the servo steers about 1 uA of it at balance
xfeed_sw sfeed vdd vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=0.725 pd=5.29 ps=5.29 $ always on, as xref_sw
xpref pg pg spref vdd sky130_fd_pr__pfet_01v8 w=24 l=2 nf=2 ad=3.48 as=3.48 pd=24.29 ps=24.29 $ 10 uA diode, same density as the source segments
xpref_sw spref vss vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=2 ad=3.48 as=3.48 pd=24.29 ps=24.29 $ always on, matches the segment switches

* SINK SEGMENTS
* Each segment conducts in every state. Its source device stays on for the same density as
* xref_sw; the current setting steers segments 1 and 2 at their drains, to sn when selected and
* to the dummy node, which the buffer holds at vctrl, when not.
xn0 sn ib sn0 vss sky130_fd_pr__nfet_01v8 w=100 l=4 nf=20 ad=14.5 as=14.5 pd=100.29 ps=100.29 $ base 100 uA, ratio 10 to the diode
xn0_sw sn0 vdd vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=20 ad=7.25 as=7.25 pd=50.29 ps=50.29 $ always on, same density as xref_sw
xn1 dn1 ib sn1 vss sky130_fd_pr__nfet_01v8 w=50 l=4 nf=10 ad=7.25 as=7.25 pd=50.29 ps=50.29 $ isel0, one 50 uA unit
xn1_sw sn1 vdd vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.15 nf=10 ad=3.625 as=3.625 pd=25.29 ps=25.29 $ always on, as xn0_sw, one unit
xn1_on sn sel0 dn1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 15 mV at 50 uA with vctrl low; a cascode like xdn with vctrl high
xn1_off dummy sel0_b dn1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xn1_on
xn2 dn2 ib sn2 vss sky130_fd_pr__nfet_01v8 w=100 l=4 nf=20 ad=14.5 as=14.5 pd=100.29 ps=100.29 $ isel1, two units
xn2_sw sn2 vdd vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=20 ad=7.25 as=7.25 pd=50.29 ps=50.29 $ always on, as xn0_sw
xn2_on sn sel1 dn2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=0.58 pd=4.29 ps=4.29 $ two units of xn1_on
xn2_off dummy sel1_b dn2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=0.58 pd=4.29 ps=4.29 $ matches xn2_on

* SOURCE SEGMENTS
* As the sink segments: sources always on, segments 1 and 2 steered at their drains.
xp0 sp pg sp0 vdd sky130_fd_pr__pfet_01v8 w=240 l=2 nf=20 ad=34.8 as=34.8 pd=240.29 ps=240.29 $ base 100 uA, ratio 10 to the diode
xp0_sw sp0 vss vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=20 ad=34.8 as=34.8 pd=240.29 ps=240.29 $ always on, same density as xpref_sw
xp1 dp1 pg sp1 vdd sky130_fd_pr__pfet_01v8 w=120 l=2 nf=10 ad=17.4 as=17.4 pd=120.29 ps=120.29 $ isel0, one 50 uA unit
xp1_sw sp1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=10 ad=17.4 as=17.4 pd=120.29 ps=120.29 $ always on, as xp0_sw, one unit
xp1_on sp sel0_b dp1 vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.29 ps=12.29 $ about 15 mV at 50 uA with vctrl high, where the segment's headroom is least
xp1_off dummy sel0 dp1 vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.29 ps=12.29 $ matches xp1_on
xp2 dp2 pg sp2 vdd sky130_fd_pr__pfet_01v8 w=240 l=2 nf=20 ad=34.8 as=34.8 pd=240.29 ps=240.29 $ isel1, two units
xp2_sw sp2 vss vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=20 ad=34.8 as=34.8 pd=240.29 ps=240.29 $ always on, as xp0_sw
xp2_on sp sel1_b dp2 vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=2 ad=3.48 as=3.48 pd=24.29 ps=24.29 $ two units of xp1_on
xp2_off dummy sel1 dp2 vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=2 ad=3.48 as=3.48 pd=24.29 ps=24.29 $ matches xp2_on

* STEERING SWITCHES
xup vctrl gup sp vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=2 ad=4.35 as=4.35 pd=30.29 ps=30.29 $ 30 um, so the source mirror keeps its headroom at 1.4 V and 280 uA at ss_hot
xup_dummy dummy gup_dummy sp vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=2 ad=4.35 as=4.35 pd=30.29 ps=30.29 $ matches xup
xdn vctrl gdn sn vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=0.87 pd=6.29 ps=6.29 $ 250 uA with 0.15 V across it, a cascode near 1.4 V
xdn_dummy dummy gdn_dummy sn vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=0.87 pd=6.29 ps=6.29 $ matches xdn

* SWITCH DRIVERS
* Each pair is driven make-before-break. Cross-coupled gates keep one gate of every
* pair fully on while the other moves, because with plain inverters both switches of
* a pair were off near the crossing and sp and sn slewed, which cost -18 fC per cycle.
* The PMOS gates take one inverter more than the NMOS gates.
* While run is low (pump off or parked) the latches hold both main switches off and both
* dummy switches on, so the currents pass through the dummy node and sp and sn stay at vctrl.
* An a21oi pulls its switch's side low on run_b, and a nand3 pulls the dummy side high on run.
* The a21oi turns its switch on through two PMOS in series, so only the _4 size keeps that edge
* as fast as the former nand2_2; with _2 the equal-phase charge was +3.9 fC and the gain at
* 0.1 ns 40% high. All four PFD outputs see the same load, so the skew stays put.
xlatch_up upb latch_dummy run_b vss vss vdd vdd latch_up sky130_fd_sc_hd__a21oi_4 $ _4 for the turn-on edge, as xlatch_dn
xlatch_up_dummy up run latch_up vss vss vdd vdd latch_dummy sky130_fd_sc_hd__nand3_4 $ same load on up as on dn; feedback at the bottom of the stack
xdrive_up latch_up vss vss vdd vdd gup sky130_fd_sc_hd__inv_2 $ inv_2 nulls the equal-phase charge at tt; inv_4 left -2.5 fC
xdrive_up_dummy latch_dummy vss vss vdd vdd gup_dummy sky130_fd_sc_hd__inv_2 $ matches xdrive_up
xlatch_dn dnb gdn_dummy run_b vss vss vdd vdd gdn sky130_fd_sc_hd__a21oi_4 $ _4 for the turn-on edge, which drives the NMOS gate directly
xlatch_dn_dummy dn run gdn vss vss vdd vdd gdn_dummy sky130_fd_sc_hd__nand3_4 $ as xlatch_up_dummy

* DUMMY BUFFER
* While one switch is held on, the dummy node carries the whole segment current of the
* other side. The tail is therefore 400 uA, above the 280 uA that isel 11 reaches at
* ss_hot, so the dummy node and with it sp and sn stay at vctrl for a 4 ns error.
* Its input is vref, which the trim loop below holds a few tens of mV from vctrl, so the
* buffer's own offset (25 mV at 0.45 V and 37 mV at 1.35 V) no longer reaches the dummy node.
xin_p bd1 vref btail vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.5 nf=32 ad=23.2 as=23.2 pd=160.29 ps=160.29 $ lvt in moderate inversion, the least Vgs under the tail at vctrl 0.45 V
xin_n dummy dummy btail vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.5 nf=32 ad=23.2 as=23.2 pd=160.29 ps=160.29 $ matches xin_p
xld_d bd1 bd1 vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=0.5 nf=48 ad=34.8 as=34.8 pd=240.29 ps=240.29 $ mirror load, wide so the dummy node still reaches vctrl = 1.4 V
xld dummy bd1 vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=0.5 nf=48 ad=34.8 as=34.8 pd=240.29 ps=240.29 $ matches xld_d
* The tail sits in triode (btail about 0.3 V at vctrl 0.9 V), so its gate-drain capacitance
* couples every move of vctrl into ib. At L = 4 um it pulled ib down by 15 mV within 50 ns of a
* 0.2 V step of vctrl, which cut the sink current by 12% for hundreds of ns. L = 1 um keeps the
* current with a ninth of the gate area; its ratio to the diode matters little here.
xtail btail ib stail vss sky130_fd_pr__nfet_01v8 w=170 l=1 nf=34 ad=24.65 as=24.65 pd=170.29 ps=170.29 $ about 390 uA at tt and 455 uA at ss_hot, 5 um fingers
xtail_sw stail vdd vss vss sky130_fd_pr__nfet_01v8 w=85 l=0.15 nf=34 ad=12.325 as=12.325 pd=85.29 ps=85.29 $ always on, half the tail's width as at the segments
xcdummy dummy vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF holds dummy through switching

* TRIM LOOP
* A slow transconductor integrates vctrl - dummy onto xcouple, whose other plate is vctrl, so
* vref follows every fast move of vctrl and carries the buffer's offset as a held voltage.
* The loop is kept far below the pulse rate, so a step in phase error hardly moves it. The
* pair and its loads are symmetric and the output mirrors long, so the loop leaves the dummy
* node within about 2 mV of vctrl from 0.45 to 1.35 V; sp and sn carry about 250 fF, and each
* mV there is 0.25 fC a cycle at equal phase.
xwb_p nb pg vdd vdd sky130_fd_pr__pfet_01v8 w=9.6 l=2 nf=2 ad=1.392 as=1.392 pd=9.89 ps=9.89 $ 4 uA from the source mirror
xwb nb nb vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=5.8 pd=40.29 ps=40.29 $ weak inversion, so the tails below need under 0.1 V
xt_tail ttail nb vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=2.9 pd=20.29 ps=20.29 $ 2 uA; a faster loop loads vctrl (8 uA gave 0.46 pF at 10 MHz)
xt_a tda vctrl ttail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2 ad=1.45 as=1.45 pd=10.29 ps=10.29 $ near weak inversion, Vgs about 0.4 V, so the tail keeps some headroom at 0.45 V
xt_b tdb dummy ttail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2 ad=1.45 as=1.45 pd=10.29 ps=10.29 $ matches xt_a
xt_da tda tda vdd vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=8 nf=8 ad=18.56 as=18.56 pd=128.29 ps=128.29 $ lvt, about 0.5 V, so both pair drains sit above a 1.35 V input
xt_db tdb tdb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=8 nf=8 ad=18.56 as=18.56 pd=128.29 ps=128.29 $ matches xt_da
xt_oa vref tda vdd vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=8 nf=8 ad=18.56 as=18.56 pd=128.29 ps=128.29 $ L = 8 um, so the output's own voltage hardly moves its current
xt_ob tnm tdb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=8 nf=8 ad=18.56 as=18.56 pd=128.29 ps=128.29 $ matches xt_oa
xt_nd tnm tnm vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for the same reason
xt_no vref tnm vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xt_nd
xcouple vref vctrl sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF, so vref takes 98% of a fast move of vctrl; loop time constant near 170 ns

* CURRENT SERVO
* A tenth-size replica of one source and one sink segment, each through a switch held on, meets
* at rep. A second transconductor compares rep with vctrl and steers part of the feed current
* away from the source diode, so the source current equals the sink current with the output at
* vctrl, over the whole window and at every setting, because all segments share pg and ib.
* rep's capacitor goes to vctrl, not to ground. vctrl is an input too, and with both switches
* held on the pump's own mismatch moves vctrl 20 times faster than the replica's moves rep, so
* with the plate to ground the servo ran vctrl away; tied to vctrl, rep follows it and the
* servo sees only their slow difference.
xrp_sw srp vss vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=2 ad=3.48 as=3.48 pd=24.29 ps=24.29 $ always on, as xpref_sw
xrp rpd pg srp vdd sky130_fd_pr__pfet_01v8 w=24 l=2 nf=2 ad=3.48 as=3.48 pd=24.29 ps=24.29 $ 10 uA, a tenth of a base segment
xrp_on rep vss rpd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ a tenth of xup, held on
xrn_on rep vdd rnd vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ a tenth of xdn, held on
xrn rnd ib srn vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=2 ad=1.45 as=1.45 pd=10.29 ps=10.29 $ 10 uA, a tenth of a base segment
xrn_sw srn vdd vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=0.725 pd=5.29 ps=5.29 $ always on, as xref_sw
xrep_c rep vctrl sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4 pF to vctrl, crossover near 500 kHz, under the pole of pg (10 pF of gates on the diode) near 1.6 MHz
xs_tail stail_s nb vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=2.9 pd=20.29 ps=20.29 $ 2 uA, so the servo can move the source current by +-10%
xs_a sda rep stail_s vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2 ad=1.45 as=1.45 pd=10.29 ps=10.29 $ as xt_a
xs_b sdb vctrl stail_s vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2 ad=1.45 as=1.45 pd=10.29 ps=10.29 $ matches xs_a
xs_da sda sda vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=2.32 pd=16.29 ps=16.29 $ lvt, as xt_da
xs_db sdb sdb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=2.32 pd=16.29 ps=16.29 $ matches xs_da
xs_out pg sda vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=2.32 pd=16.29 ps=16.29 $ adds to pg, which the source diode then need not carry

* PARK DIVIDER
xrtop vdd mid vss sky130_fd_pr__res_high_po_0p35 l=38 $ 40 kohm, 22 uA while parked
xrbot mid foot vss sky130_fd_pr__res_high_po_0p35 l=38 $ matches xrtop
xfoot foot hold vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=0.58 pd=4.29 ps=4.29 $ off unless parked
xpark_n vctrl hold mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=0.58 pd=4.29 ps=4.29 $ lvt, mid-rail sits near both thresholds
xpark_p vctrl hold_b mid vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 ad=0.58 as=0.58 pd=4.29 ps=4.29 $ lvt pfet has no 0.15 um length

* WIRE LOADS
cw_vctrl vctrl vss 10f $ wire load, about 100 um of met3 to the filter and the cores
cw_vref vref vss 2f $ wire load, about 20 um of met2 between the trim loop and the buffer
cw_rep rep vss 2f $ wire load, about 20 um of met2 in the servo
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
