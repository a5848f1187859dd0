* Fan-out-of-four delay and input charge of one inverter cell
.include corner.spice
.include @stdcells@

.subckt inv_custom a vgnd vnb vpb vpwr y
xn y a vgnd vnb sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp y a vpwr vpb sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

* SUPPLY AND SOURCE
vdd vdd 0 dc 1.8
vsrc src 0 pulse(0 1.8 100p 40p 40p 860p 4n)
rsrc src in1 50

* SHAPING STAGES
x1 in1 0 0 vdd vdd in2 @cell@
x2 in2 0 0 vdd vdd n2 @cell@
x2d1 in2 0 0 vdd vdd dummy21 @cell@
x2d2 in2 0 0 vdd vdd dummy22 @cell@
x2d3 in2 0 0 vdd vdd dummy23 @cell@
x3d1 n2 0 0 vdd vdd dummy31 @cell@
x3d2 n2 0 0 vdd vdd dummy32 @cell@
x3d3 n2 0 0 vdd vdd dummy33 @cell@

* CELL UNDER TEST
vsense n2 in3 0
x3 in3 0 0 vdd vdd out3 @cell@

* FAN-OUT OF FOUR, EACH LOAD WITH ITS OWN FOUR
x4a out3 0 0 vdd vdd out4a @cell@
x4b out3 0 0 vdd vdd out4b @cell@
x4c out3 0 0 vdd vdd out4c @cell@
x4d out3 0 0 vdd vdd out4d @cell@
x5a1 out4a 0 0 vdd vdd end_a1 @cell@
x5a2 out4a 0 0 vdd vdd end_a2 @cell@
x5a3 out4a 0 0 vdd vdd end_a3 @cell@
x5a4 out4a 0 0 vdd vdd end_a4 @cell@
x5b1 out4b 0 0 vdd vdd end_b1 @cell@
x5b2 out4b 0 0 vdd vdd end_b2 @cell@
x5b3 out4b 0 0 vdd vdd end_b3 @cell@
x5b4 out4b 0 0 vdd vdd end_b4 @cell@
x5c1 out4c 0 0 vdd vdd end_c1 @cell@
x5c2 out4c 0 0 vdd vdd end_c2 @cell@
x5c3 out4c 0 0 vdd vdd end_c3 @cell@
x5c4 out4c 0 0 vdd vdd end_c4 @cell@
x5d1 out4d 0 0 vdd vdd end_d1 @cell@
x5d2 out4d 0 0 vdd vdd end_d2 @cell@
x5d3 out4d 0 0 vdd vdd end_d3 @cell@
x5d4 out4d 0 0 vdd vdd end_d4 @cell@

.control
* The 20 mV neighbours of 1.45 V and 1.71 V give the supply slopes.
foreach supply 1.45 1.53 1.71 1.8 1.89 1.43 1.47 1.69 1.73
  alter vdd dc = $supply
  alter @vsrc[pulse] = [ 0 $supply 100p 40p 40p 860p 4n ]
  tran 1p 2n 0 1p
  let half = $supply/2

  meas tran tfall trig v(in3) val=$&half rise=1 targ v(out3) val=$&half fall=1
  meas tran trise trig v(in3) val=$&half fall=1 targ v(out3) val=$&half rise=1
  meas tran qrise integ i(vsense) from=0 to=0.95n
  meas tran qfall integ i(vsense) from=0.95n to=2n

  let cin = (abs(qrise)+abs(qfall))/(2*$supply)
  echo "@cell@ $supply $&trise $&tfall $&cin" >> delay_raw.txt
  destroy all
end
quit
.endc
.end
