* Clock path from the core A tank to the 1 GHz pin, the feedback clock and the count tap.

.subckt clkpath vdd vddclk vss ckp ckn ib_cml ib_c2c clk1g fb tap

* CML DIVIDER AND CONVERTER
xdiv vddclk vss ckp ckn ib_cml qp qn div_cml2
xc2c vddclk vss ib_c2c qp qn clk2g cml2cmos

* TSPC CHAIN
* Each stage's q clocks the next stage, whose input load alternates with its state. The output
* buffer and the shifters hang on q_side, which does not see that load. The 1 GHz output is
* taken after the first stage. The fifth stage counts the tap and is outside the loop.
xtspc1 vddclk vss clk2g clk1g_div clk1g_core tspc_div2
xtspc2 vddclk vss clk1g_div clk500m side500m tspc_div2
xtspc3 vddclk vss clk500m clk250m side250m tspc_div2
xtspc4 vddclk vss clk250m clk125m fb_in tspc_div2
xtspc5 vddclk vss clk125m clk62m5 tap_in tspc_div2

* Load on clk62m5 equal to the fifth stage on clk125m, so that the fourth and fifth stages'
* side outputs switch alike
xtspc_dummy vddclk vss clk62m5 dummy_q dummy_side tspc_div2

* OUTPUT BUFFER
xout vdd vddclk vss clk1g_core clk1g outbuf

* SHIFTERS TO VDD
* The fb and tap shifters are identical and see identical loads, which holds their skew.
xlsfb vdd vddclk vss fb_in fb level_up
xlstap vdd vddclk vss tap_in tap level_up

.ends clkpath
