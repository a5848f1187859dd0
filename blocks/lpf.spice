.subckt lpf vctrl vss

* SIZING
* The unity-gain frequency is fc = Icp*R*Kvco/(2*pi*N) with N = 32 at fref = 125 MHz.
* For fc = 1.7 MHz, Icp*R = 2*pi*N*fc/Kvco, which is 3.42 V at the assumed 100 MHz/V.
* R is one 17 kohm segment of the bias resistor's geometry, so Icp = 200 uA (isel 10).
* When the oscillator's Kvco is measured, isel is moved first. If no code fits, R is
* rescaled by 100 MHz/V over the measured Kvco and C1 by the inverse, keeping R*C1.
* C1 = 1/(2*pi*R*fc/5) puts the zero at 340 kHz.
* C2 is chosen so that C1/(C2 + C_vctrl) stays at 20 or more with up to 1 pF of
* varactor, pump and park-switch load on vctrl at ff_cold, where C1 and C2 are 11% low.

* ZERO
xr vctrl zero vss sky130_fd_pr__res_high_po_0p35 l=16.1 $ 17 kohm, the bias resistor's segment so Icp*R tracks
xc1_a zero vss sky130_fd_pr__cap_mim_m3_1 w=83 l=83 $ 13.8 pF, with the stacked m3_2 plate 27.5 pF
xc1_b zero vss sky130_fd_pr__cap_mim_m3_2 w=83 l=83 $ stacked over xc1_a

* SHUNT
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF; with the cores and the pump about 1 pF of shunt, for a ratio near 21 at ff_cold

* WIRE LOADS
cw_vctrl vctrl vss 5f $ wire load, about 50 um of met3 around the filter
.ends lpf
