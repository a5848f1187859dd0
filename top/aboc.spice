* ABOC analog top level
.subckt aboc vdd vss ref clk1g tap vctrl amp_hi late en settle park cp_en isel1 isel0
+ t4 t3 t2 t1 t0 c5 c4 c3 c2 c1 c0 dual

* LOOP
xloop vdd vss ref fb vctrl late vddclk en settle park cp_en isel1 isel0 ib_vco ib_cml ib_c2c ib_pd
+ loop_core

* OSCILLATOR AND AMPLITUDE DETECTOR
* Both cores' bias diodes hang on ib_vco, which carries the two cores' reference current
xvco vdd vss vctrl ib_vco ib_vco t4 t3 t2 t1 t0 c5 c4 c3 c2 c1 c0 dual ap an vco
xpeak vdd vss ap an ib_pd amp_hi peak_det

* DIVIDERS AND OUTPUT
xclk vdd vddclk vss ap an ib_cml ib_c2c clk1g fb tap clkpath
.ends aboc
