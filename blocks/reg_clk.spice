* Clock rail regulator, PMOS pass device with a VDD-ratio reference.
* Diffusion rule: nf=1 gives ad=as=0.29*W and pd=ps=2*(W+0.29); an even nf shares the inner
* diffusions, so ad=as=0.145*W and pd=ps=W+0.29.

.subckt reg_clk vdd vss ib en settle vddclk

* BIAS AND ENABLE
xmib ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ receiver diode, 20 uA
xmtail tail ib vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=10 ad=5.8 as=5.8 pd=40.29 ps=40.29 $ 200 uA tail, slews the gate at 1.5 V/us
xminvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xminvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmoffg gate en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the pass device off
xmoffb ib enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stops the tail and the bleeder

* START-UP KICK
* While settle=1 and vddclk is under about 1.2 V, the pass gate is tied to a diode-connected
* 1/12.5 copy of the pass device. Its current comes from a kit resistor, not from the bias, so
* the rail starts charging during the supply ramp, about 0.2 us before the bias is up. The
* gate starts at vdd after power-up, and the tail alone would need about 1 us to pull its
* 135 pF down. The fb input of the NOR is skewed to trip at 0.6 to 0.7 V, below the lowest fb
* of 0.73 V. After settle the kick stays off, so a load step never triggers it.
xmkickpa kick1 fb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak pull-up sets the low trip
xmkickpb kick setb kick1 vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmkickna kick fb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmkicknb kick setb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsetinvp setb settle vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsetinvn setb settle vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmkick gate kick preset vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=2.9 pd=20.29 ps=20.29
xmpreset preset preset vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=1 nf=20 ad=58 as=58 pd=400.29 ps=400.29 $ pass device over 12.5
xmpresw preset kick presink vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=2.9 pd=20.29 ps=20.29
xrpresink1 presink vss vss sky130_fd_pr__res_high_po_0p69 l=1.4 $ two in parallel, 590 ohm, about 1.7 mA at full supply
xrpresink2 presink vss vss sky130_fd_pr__res_high_po_0p69 l=1.4

* ERROR AMPLIFIER
* The PMOS mirror load ties the amplifier output to vdd, so the pass gate rides on the supply
* and the amplifier need not cancel the tone itself.
xmina mirror fb tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=2 ad=5.8 as=5.8 pd=40.29 ps=40.29 $ gm/ID 14 at 80 uA, input common mode 0.73 to 0.8 V
xminb gate ref tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=2 ad=5.8 as=5.8 pd=40.29 ps=40.29
xmloada mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 nf=2 ad=11.6 as=11.6 pd=80.29 ps=80.29
xmloadb gate mirror vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 nf=2 ad=11.6 as=11.6 pd=80.29 ps=80.29

* MINIMUM LOAD
* The idle clock path draws only 0.1 mA. The bleeder keeps the pass device's gm, and with it
* the loop's crossing, above the damping zero below.
xmbleed vddclk ib vss vss sky130_fd_pr__nfet_01v8 w=88 l=2 nf=22 ad=6.38 as=6.38 pd=88.29 ps=88.29 $ 440 uA, 22 times the receiver

* PASS DEVICE
xmpass vddclk gate vdd vdd sky130_fd_pr__pfet_01v8 w=5000 l=1 nf=250 ad=725 as=725 pd=5000.29 ps=5000.29 $ 0.11 V above VDSAT at 1.7 mA and ss_hot, L=1 for lower gds
xmgate vdd gate vdd vdd sky130_fd_pr__pfet_01v8 w=1800 l=10 nf=180 ad=261 as=261 pd=1800.29 ps=1800.29 $ 90 pF gate to vdd, sets the dominant pole

* DECOUPLING
* Nine tenths of the decoupling sits behind 150 ohm. Its zero near 0.6 MHz gives 62 degrees or
* more of phase margin from the idle clock path (crossing near 1.1 MHz) to 4.6 GHz (near
* 4 MHz), and the phase-lead capacitor across the upper feedback resistor keeps the rejection
* peak near the crossing under -22 dB. During the kick a switch shorts the 150 ohm, so the
* damped section charges with the rail and does not hold it above its target afterwards.
xmdec vss vddclk vss vss sky130_fd_pr__nfet_01v8 w=2400 l=10 nf=240 ad=348 as=348 pd=2400.29 ps=2400.29 $ 200 pF
xmdecr vss damp vss vss sky130_fd_pr__nfet_01v8 w=21600 l=10 nf=2160 ad=3132 as=3132 pd=21600.3 ps=21600.3 $ 1.8 nF
xmdampn vddclk kick damp vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=8 ad=11.6 as=11.6 pd=80.29 ps=80.29 $ bypass of the damping resistor while the kick runs
xmdampp vddclk kickb damp vdd sky130_fd_pr__pfet_01v8 w=160 l=0.15 nf=16 ad=23.2 as=23.2 pd=160.29 ps=160.29
xmkinvp kickb kick vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmkinvn kickb kick vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrdamp1 vddclk damp vss sky130_fd_pr__res_high_po_1p41 l=0.7 $ three in parallel, 150 ohm
xrdamp2 vddclk damp vss sky130_fd_pr__res_high_po_1p41 l=0.7
xrdamp3 vddclk damp vss sky130_fd_pr__res_high_po_1p41 l=0.7

* FEEDBACK DIVIDER
xrfb1 vddclk fb vss sky130_fd_pr__res_high_po_0p35 l=50 $ 50 kohm, half of vddclk
xrfb2 fb vss vss sky130_fd_pr__res_high_po_0p35 l=50
xcfb vddclk fb sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.25 pF, zero near 2.5 MHz

* REFERENCE DIVIDER
* Forty equal segments, 17 of them below the tap, give 0.425*VDD, which the divide-by-two
* feedback turns into vddclk = 0.85*VDD.
xrtop01 vdd top1 vss sky130_fd_pr__res_high_po_0p69 l=1 $ 1 kohm each
xrtop02 top1 top2 vss sky130_fd_pr__res_high_po_0p69 l=1
xrtop03 top2 top3 vss sky130_fd_pr__res_high_po_0p69 l=1
xrtop04 top3 top4 vss sky130_fd_pr__res_high_po_0p69 l=1
xrtop05 top4 top5 vss sky130_fd_pr__res_high_po_0p69 l=1
xrtop06 top5 top6 vss sky130_fd_pr__res_high_po_0p69 l=1
xrtop07 top6 top7 vss sky130_fd_pr__res_high_po_0p69 l=1
xrtop08 top7 top8 vss sky130_fd_pr__res_high_po_0p69 l=1
xrtop09 top8 top9 vss sky130_fd_pr__res_high_po_0p69 l=1
xrtop10 top9 top10 vss sky130_fd_pr__res_high_po_0p69 l=1
xrtop11 top10 top11 vss sky130_fd_pr__res_high_po_0p69 l=1
xrtop12 top11 top12 vss sky130_fd_pr__res_high_po_0p69 l=1
xrtop13 top12 top13 vss sky130_fd_pr__res_high_po_0p69 l=1
xrtop14 top13 top14 vss sky130_fd_pr__res_high_po_0p69 l=1
xrtop15 top14 top15 vss sky130_fd_pr__res_high_po_0p69 l=1
xrtop16 top15 top16 vss sky130_fd_pr__res_high_po_0p69 l=1
xrtop17 top16 top17 vss sky130_fd_pr__res_high_po_0p69 l=1
xrtop18 top17 top18 vss sky130_fd_pr__res_high_po_0p69 l=1
xrtop19 top18 top19 vss sky130_fd_pr__res_high_po_0p69 l=1
xrtop20 top19 top20 vss sky130_fd_pr__res_high_po_0p69 l=1
xrtop21 top20 top21 vss sky130_fd_pr__res_high_po_0p69 l=1
xrtop22 top21 top22 vss sky130_fd_pr__res_high_po_0p69 l=1
xrtop23 top22 tap vss sky130_fd_pr__res_high_po_0p69 l=1
xrbot01 tap bot1 vss sky130_fd_pr__res_high_po_0p69 l=1
xrbot02 bot1 bot2 vss sky130_fd_pr__res_high_po_0p69 l=1
xrbot03 bot2 bot3 vss sky130_fd_pr__res_high_po_0p69 l=1
xrbot04 bot3 bot4 vss sky130_fd_pr__res_high_po_0p69 l=1
xrbot05 bot4 bot5 vss sky130_fd_pr__res_high_po_0p69 l=1
xrbot06 bot5 bot6 vss sky130_fd_pr__res_high_po_0p69 l=1
xrbot07 bot6 bot7 vss sky130_fd_pr__res_high_po_0p69 l=1
xrbot08 bot7 bot8 vss sky130_fd_pr__res_high_po_0p69 l=1
xrbot09 bot8 bot9 vss sky130_fd_pr__res_high_po_0p69 l=1
xrbot10 bot9 bot10 vss sky130_fd_pr__res_high_po_0p69 l=1
xrbot11 bot10 bot11 vss sky130_fd_pr__res_high_po_0p69 l=1
xrbot12 bot11 bot12 vss sky130_fd_pr__res_high_po_0p69 l=1
xrbot13 bot12 bot13 vss sky130_fd_pr__res_high_po_0p69 l=1
xrbot14 bot13 bot14 vss sky130_fd_pr__res_high_po_0p69 l=1
xrbot15 bot14 bot15 vss sky130_fd_pr__res_high_po_0p69 l=1
xrbot16 bot15 bot16 vss sky130_fd_pr__res_high_po_0p69 l=1
xrbot17 bot16 vss vss sky130_fd_pr__res_high_po_0p69 l=1

* REFERENCE FILTER
* The filter corner is 4 kHz, so a supply tone above 100 kHz reaches the reference 27 dB down.
* During settle the switch shorts the 4 Mohm, which leaves a time constant near 0.1 us.
xrfilt01 tap filt1 vss sky130_fd_pr__res_high_po_0p35 l=125 $ 125 kohm each, 4 Mohm in all
xrfilt02 filt1 filt2 vss sky130_fd_pr__res_high_po_0p35 l=125
xrfilt03 filt2 filt3 vss sky130_fd_pr__res_high_po_0p35 l=125
xrfilt04 filt3 filt4 vss sky130_fd_pr__res_high_po_0p35 l=125
xrfilt05 filt4 filt5 vss sky130_fd_pr__res_high_po_0p35 l=125
xrfilt06 filt5 filt6 vss sky130_fd_pr__res_high_po_0p35 l=125
xrfilt07 filt6 filt7 vss sky130_fd_pr__res_high_po_0p35 l=125
xrfilt08 filt7 filt8 vss sky130_fd_pr__res_high_po_0p35 l=125
xrfilt09 filt8 filt9 vss sky130_fd_pr__res_high_po_0p35 l=125
xrfilt10 filt9 filt10 vss sky130_fd_pr__res_high_po_0p35 l=125
xrfilt11 filt10 filt11 vss sky130_fd_pr__res_high_po_0p35 l=125
xrfilt12 filt11 filt12 vss sky130_fd_pr__res_high_po_0p35 l=125
xrfilt13 filt12 filt13 vss sky130_fd_pr__res_high_po_0p35 l=125
xrfilt14 filt13 filt14 vss sky130_fd_pr__res_high_po_0p35 l=125
xrfilt15 filt14 filt15 vss sky130_fd_pr__res_high_po_0p35 l=125
xrfilt16 filt15 filt16 vss sky130_fd_pr__res_high_po_0p35 l=125
xrfilt17 filt16 filt17 vss sky130_fd_pr__res_high_po_0p35 l=125
xrfilt18 filt17 filt18 vss sky130_fd_pr__res_high_po_0p35 l=125
xrfilt19 filt18 filt19 vss sky130_fd_pr__res_high_po_0p35 l=125
xrfilt20 filt19 filt20 vss sky130_fd_pr__res_high_po_0p35 l=125
xrfilt21 filt20 filt21 vss sky130_fd_pr__res_high_po_0p35 l=125
xrfilt22 filt21 filt22 vss sky130_fd_pr__res_high_po_0p35 l=125
xrfilt23 filt22 filt23 vss sky130_fd_pr__res_high_po_0p35 l=125
xrfilt24 filt23 filt24 vss sky130_fd_pr__res_high_po_0p35 l=125
xrfilt25 filt24 filt25 vss sky130_fd_pr__res_high_po_0p35 l=125
xrfilt26 filt25 filt26 vss sky130_fd_pr__res_high_po_0p35 l=125
xrfilt27 filt26 filt27 vss sky130_fd_pr__res_high_po_0p35 l=125
xrfilt28 filt27 filt28 vss sky130_fd_pr__res_high_po_0p35 l=125
xrfilt29 filt28 filt29 vss sky130_fd_pr__res_high_po_0p35 l=125
xrfilt30 filt29 filt30 vss sky130_fd_pr__res_high_po_0p35 l=125
xrfilt31 filt30 filt31 vss sky130_fd_pr__res_high_po_0p35 l=125
xrfilt32 filt31 ref vss sky130_fd_pr__res_high_po_0p35 l=125
xmsettle tap settle ref vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The PMOS capacitor has its well at vss and works in accumulation at 0.73 V on the gate.
xmfilt vss ref vss vss sky130_fd_pr__pfet_01v8 w=120 l=10 nf=12 ad=17.4 as=17.4 pd=120.29 ps=120.29 $ 10 pF

* WIRE LOADS
cw_ib ib vss 10f $ about 100 um of met2
cw_en en vss 2f $ about 20 um of met1
cw_settle settle vss 2f $ about 20 um of met1
cw_vddclk vddclk vss 100f $ about 300 um of wide met4 to the clock path
.ends reg_clk
