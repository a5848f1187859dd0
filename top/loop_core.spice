* Bias, clock rail, phase detector, pump and filter of the loop. The control bits come
* from kit logic cells of the logic block.
.subckt loop_core vdd vss ref fb vctrl late vddclk en settle park cp_en isel1 isel0
+ ib_vco ib_cml ib_c2c ib_pd

* BIAS AND CLOCK RAIL
xbias vdd vss en ib_cp ib_vco ib_cml ib_c2c ib_pd ib_reg bias_beta
xreg vdd vss ib_reg en settle vddclk reg_clk

* PHASE DETECTOR, PUMP AND FILTER
xpfd vdd vss ref fb up upb dn dnb late pfd
xcp vdd vss ib_cp up upb dn dnb park cp_en isel1 isel0 vctrl cp
xlpf vctrl vss lpf
.ends loop_core
