* True single-phase divide-by-two on the vddclk rail.

* Junction areas: nf=1 takes ad=as=0.29*W and pd=ps=2*(W+0.29). Even nf shares the inner
* diffusions, so ad=as=0.145*W and pd=ps=W+0.29.

.subckt tspc_div2 vddclk vss ck q q_side

* INPUT STAGE
* Transparent while ck is low. Its data input is the inverted output qb, which closes the divider.
xp1 s1 qb vddclk vddclk sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two PMOS in series, twice the NMOS
xp2 a ck s1 vddclk sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 a qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PRECHARGE STAGE
xp3 b ck vddclk vddclk sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ precharge in half a 2.3 GHz cycle
xn2 b a s2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair discharges b on the rising edge
xn3 s2 ck vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OUTPUT STAGE
xp4 qb b vddclk vddclk sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ qb rises one stage later than it falls, so its pull-up is strong
xn4 qb ck s3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak pull-down balances the output duty
xn5 s3 b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT BUFFERS
* The next stage's clock input loads q differently on alternate cycles, because its own state
* alternates. q_side has its own inverter on qb, so a receiver on q_side does not see that load.
xpb q qb vddclk vddclk sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the next stage
xnb q qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xps q_side qb vddclk vddclk sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as q, so both outputs switch together
xns q_side qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WIRE LOADS
cw_q q vss 3f $ wire load, about 30 um of met2 to the next stage
cw_side q_side vss 3f $ wire load, about 30 um of met2 to the buffer or shifter

.ends tspc_div2
