* CML to CMOS converter for the 2 GHz clock, on the vddclk rail.

* Junction areas: nf=1 takes ad=as=0.29*W and pd=ps=2*(W+0.29). Even nf shares the inner
* diffusions, so ad=as=0.145*W and pd=ps=W+0.29.

.subckt cml2cmos vddclk vss ib inp inn out

* BIAS
xdiode ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=2 ad=0.29 as=0.29 pd=2.29 ps=2.29 $ same 20 uA unit as div_cml2

* INPUT COUPLING
* The CML outputs sit near 1.5 V, above the vddclk rail, so they are AC-coupled onto gates that
* rest at the ib diode voltage. The 160 MHz high-pass corner is far below the 2 GHz clock.
xccp inp gp sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, eight times the gate it drives
xccn inn gn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xrbp ib gp vss sky130_fd_pr__res_xhigh_po_0p35 l=3.5 $ about 20 kohm
xrbn ib gn vss sky130_fd_pr__res_xhigh_po_0p35 l=3.5

* INPUT PAIR
* The pair has no tail. Each side rests at two units (40 uA) and takes what the swing gives it.
xinp mir gp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=2 ad=0.58 as=0.58 pd=4.29 ps=4.29 $ two units of the diode
xinn amp gn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xlmir mir mir vddclk vddclk sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=2 ad=0.87 as=0.87 pd=6.29 ps=6.29 $ lvt needs l=0.35
xlamp amp mir vddclk vddclk sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=2 ad=0.87 as=0.87 pd=6.29 ps=6.29

* INVERTERS
xp1 mid amp vddclk vddclk sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 mid amp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 out mid vddclk vddclk sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=0.58 pd=4.29 ps=4.29 $ drives one TSPC clock input
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.29 pd=2.29 ps=2.29

* WIRE LOADS
cw_out out vss 3f $ wire load, about 30 um of met2 to the first TSPC stage
cw_ib ib vss 5f $ wire load, about 50 um of met2 from the bias block

.ends cml2cmos
