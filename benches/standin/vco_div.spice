* Behavioural oscillator and divide-by-32 for the settling run of the two-run form.
* It stands for the oscillator, the CML divider, the converter and four TSPC stages, and
* never enters the product netlist. f0 and kvco are fitted by the loop bench to short runs
* of the transistor oscillator at the same corner, and cload is its measured vctrl load.
.subckt vco_div_standin vctrl fb vsup vss f0=4e9 kvco=100e6 v0=0.9 ratio=32 cload=0.5p

* Quadrature resonator at the divided frequency; the second term holds x^2+y^2 at 1
.param cq=1e-9
cx x vss {cq}
cy y vss {cq}
bx vss x i = {cq}*(-6.283185307*(f0+kvco*(v(vctrl)-v0))/ratio*v(y) + 1e7*(1-v(x)*v(x)-v(y)*v(y))*v(x))
by vss y i = {cq}*( 6.283185307*(f0+kvco*(v(vctrl)-v0))/ratio*v(x) + 1e7*(1-v(x)*v(x)-v(y)*v(y))*v(y))

* Output edge of about 30 ps on the clock rail
bfb fb vss v = {v(vsup)*0.5*(1+tanh(40*v(y)))}

* Varactor load of the two cores on vctrl
cvar vctrl vss {cload}
.ends vco_div_standin
