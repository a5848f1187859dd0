* Bias, clock rail, phase detector, pump and filter of the loop
.subckt loop_core vdd vss ref fb vctrl vddclk en settle park cp_en isel1 isel0
+ ib_vco ib_cml ib_c2c ib_pd

* CONTROL BITS
* Every bit from the logic is re-driven by a kit buffer beside the block it controls
xben en vss vss vdd vdd en_b sky130_fd_sc_hd__buf_1
xbset settle vss vss vdd vdd settle_b sky130_fd_sc_hd__buf_1
xbpark park vss vss vdd vdd park_b sky130_fd_sc_hd__buf_1
xbcp cp_en vss vss vdd vdd cp_en_b sky130_fd_sc_hd__buf_1
xbis1 isel1 vss vss vdd vdd isel1_b sky130_fd_sc_hd__buf_1
xbis0 isel0 vss vss vdd vdd isel0_b sky130_fd_sc_hd__buf_1

* BIAS AND CLOCK RAIL
xbias vdd vss en_b ib_cp ib_vco ib_cml ib_c2c ib_pd ib_reg bias_beta
xreg vdd vss ib_reg en_b settle_b vddclk reg_clk

* PHASE DETECTOR, PUMP AND FILTER
xpfd vdd vss ref fb up upb dn dnb pfd
xcp vdd vss ib_cp up upb dn dnb park_b cp_en_b isel1_b isel0_b vctrl cp
xlpf vctrl vss lpf
.ends loop_core
