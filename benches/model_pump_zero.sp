* Model bench: the pump's net charge a reference cycle at equal phase, with the PFD, the real
* filter and a MIM plate for the oscillator's vctrl load; then fb later by a rising lag for the
* PFD's late flag
.include cells_and_corner.spice
.include @STDCELLS@

* SUPPLY AND BITS
* isel 10, the pump acquired at 2 ns: park falls and en rises together
vdd vdd 0 {vdd}
xtie 0 0 vdd vdd hi lo sky130_fd_sc_hd__conb_1
vbit_en bit_en 0 pwl(0 0 2n 0 2.05n {vdd})
xb_en bit_en 0 0 vdd vdd en sky130_fd_sc_hd__buf_1
xb_pk bit_en 0 0 vdd vdd park sky130_fd_sc_hd__inv_1

* REFERENCE AND FEEDBACK
* Driven as in the loop: ref from a source through 50 ohm into a kit inv_2 and inv_4, fb from a
* clock on the clock rail through the fb level shifter. Both sources rise at 10 + 8k ns for
* seven cycles, and then fb's edges come from a second source, with the lags the bench writes.
* The charge and the lags are referred to the PFD's pins with the pins' own skew.
vddclk vddclk 0 {0.85 * vdd}
vref_src ref_src 0 pulse(0 {vdd} 10n 50p 50p 3.95n 8n)
rref ref_src ref_in 50
xref1 ref_in 0 0 vdd vdd ref_b sky130_fd_sc_hd__inv_2
xref2 ref_b 0 0 vdd vdd ref sky130_fd_sc_hd__inv_4
vfb_src fb_equal 0 pulse(0 {0.85 * vdd} 10n 30p 30p 3.97n 8n 7)
vfb_lag fb_clk fb_equal pwl(@FB_LAGS@)
xshift vdd vddclk 0 fb_clk fb level_up
xpfd vdd 0 ref fb up upb dn dnb @LATE@ pfd
@LATE_LOAD@

* BIAS, PUMP, FILTER AND LOAD
xbias vdd 0 hi ib ibv ibm ibc ibp ibr bias_beta
xld_v ibv ibv 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xld_m ibm ibm 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xld_c ibc ibc 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xld_p ibp ibp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xld_r ibr ibr 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xcp vdd 0 ib up upb dn dnb park en hi lo vctrl cp
xfilter vctrl 0 lpf
xcores vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=@CORES_SIDE@ l=@CORES_SIDE@
.ic v(vctrl)=@VSET@ v(xfilter.zero)=@VSET@

.control
save v(ref) v(fb) v(up) v(dn) @LATE_VECTOR@ @m.xcp.xup.msky130_fd_pr__pfet_01v8[id] @m.xcp.xdn.msky130_fd_pr__nfet_01v8[id]
* With the late output, the run ends where late rises during the lags
@LATE_STOP@
tran 5p @STOP@ 0 20p
let i_net = @m.xcp.xup.msky130_fd_pr__pfet_01v8[id] - @m.xcp.xdn.msky130_fd_pr__nfet_01v8[id]
set wr_singlescale
set wr_vecnames
wrdata model_pump_zero.txt i_net v(ref) v(fb) v(up) v(dn) @LATE_VECTOR@
.endc
.end
