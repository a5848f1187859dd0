* Small oscillator level for the device-voltage tests: a device cell used twice, a MIM and a
* resistor that the list must skip, and a kit PMOS and a varactor at the top of the level
.subckt inner d g s b
xm1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 $ comment beside the device
xv1 g d
+ b sky130_fd_pr__cap_var_lvt w=2 l=0.25 vm=1
xc1 d s sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends inner

.subckt vco vdd vss p n
xa p n vss vss inner
xb n vdd mid vdd inner
XP p N vss vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xv2 mid p vss sky130_fd_pr__cap_var_lvt w=2 l=0.25 vm=1
r1 mid vss 1k
xr mid vss sky130_fd_pr__res_high_po_0p35 l=3
.ends vco
