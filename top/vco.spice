* Dual-core coupled LC oscillator with its control decode
.subckt vco vdd vss vctrl ib_a ib_b t4 t3 t2 t1 t0 c5 c4 c3 c2 c1 c0 dual ap an

* TANKS AND CORES
xcoil ap an bp bn vss coil
xcore_a vdd vss ap an vctrl ib_a tr4 tr3 tr2 tr1 tr0 en_a vco_core
xcore_b vdd vss bp bn vctrl ib_b tr4 tr3 tr2 tr1 tr0 en_b vco_core
xbank_a ap an ca5 ca4 ca3 ca2 ca1 ca0 vss bank6
xbank_b bp bn cb5 cb4 cb3 cb2 cb1 cb0 vss bank6
xmode ap an bp bn on onb short_b vdd vss mode_sw

* CORE B DUMMY LOADS
* Core A drives the divider and the peak detector outside this level. Their input is taken as
* 20 fF a side (divider clock pair about 15 fF, detector about 5 fF), and core B carries the same.
xdum_p bp vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1 $ 20 fF
xdum_n bn vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1 $ 20 fF

* TRIM BUFFERS
xbt4 t4 vss vss vdd vdd tr4 sky130_fd_sc_hd__buf_2
xbt3 t3 vss vss vdd vdd tr3 sky130_fd_sc_hd__buf_2
xbt2 t2 vss vss vdd vdd tr2 sky130_fd_sc_hd__buf_2
xbt1 t1 vss vss vdd vdd tr1 sky130_fd_sc_hd__buf_2
xbt0 t0 vss vss vdd vdd tr0 sky130_fd_sc_hd__buf_2

* MODE DECODE
xtie vss vss vdd vdd en_a tie_low sky130_fd_sc_hd__conb_1
xben dual vss vss vdd vdd en_b sky130_fd_sc_hd__buf_1
xbon dual vss vss vdd vdd on sky130_fd_sc_hd__buf_2
xionb dual vss vss vdd vdd onb sky130_fd_sc_hd__inv_2
xishort dual vss vss vdd vdd short_b sky130_fd_sc_hd__inv_2

* CORE A BANK BITS
xba5 c5 vss vss vdd vdd ca5 sky130_fd_sc_hd__buf_1
xba4 c4 vss vss vdd vdd ca4 sky130_fd_sc_hd__buf_1
xba3 c3 vss vss vdd vdd ca3 sky130_fd_sc_hd__buf_1
xba2 c2 vss vss vdd vdd ca2 sky130_fd_sc_hd__buf_1
xba1 c1 vss vss vdd vdd ca1 sky130_fd_sc_hd__buf_1
xba0 c0 vss vss vdd vdd ca0 sky130_fd_sc_hd__buf_1

* CORE B BANK BITS, ALL OFF IN FALLBACK
xbb5 c5 dual vss vss vdd vdd cb5 sky130_fd_sc_hd__and2_1
xbb4 c4 dual vss vss vdd vdd cb4 sky130_fd_sc_hd__and2_1
xbb3 c3 dual vss vss vdd vdd cb3 sky130_fd_sc_hd__and2_1
xbb2 c2 dual vss vss vdd vdd cb2 sky130_fd_sc_hd__and2_1
xbb1 c1 dual vss vss vdd vdd cb1 sky130_fd_sc_hd__and2_1
xbb0 c0 dual vss vss vdd vdd cb0 sky130_fd_sc_hd__and2_1

.ends vco
