* Model bench: vctrl load of the pump and both cores in lock
.include cells_and_corner.spice
.include @TOP@/vco.spice
.include @STDCELLS@

* SUPPLY AND CONTROL BITS
vdd vdd 0 {vdd}
xtie 0 0 vdd vdd hi lo sky130_fd_sc_hd__conb_1

* PUMP AND OSCILLATOR IN LOCK
* Pump enabled and out of park, up and dn off; both cores running in dual-core mode at trim 16,
* bank code 32, each on its own share of ib_vco as in the top level
xbias_l vdd 0 en_l ib_l ibv_l ibm_l ibc_l ibp_l ibr_l bias_beta
xld_m_l ibm_l ibm_l 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xld_c_l ibc_l ibc_l 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xld_p_l ibp_l ibp_l 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xld_r_l ibr_l ibr_l 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xb_en_l hi 0 0 vdd vdd en_l sky130_fd_sc_hd__buf_1
xb_pk_l lo 0 0 vdd vdd park_l sky130_fd_sc_hd__buf_1
xb_s1_l hi 0 0 vdd vdd isel1_l sky130_fd_sc_hd__buf_1
xb_s0_l lo 0 0 vdd vdd isel0_l sky130_fd_sc_hd__buf_1
xsu_l lo 0 0 vdd vdd up_l sky130_fd_sc_hd__buf_2
xsub_l lo 0 0 vdd vdd upb_l sky130_fd_sc_hd__inv_2
xsd_l lo 0 0 vdd vdd dn_l sky130_fd_sc_hd__buf_2
xsdb_l lo 0 0 vdd vdd dnb_l sky130_fd_sc_hd__inv_2
xcp_l vdd 0 ib_l up_l upb_l dn_l dnb_l park_l en_l isel1_l isel0_l vctrl_l cp
xvco vdd 0 vctrl_l ibv_l ibv_l hi lo lo lo lo hi lo lo lo lo lo hi ap an vco
xpeak_load_p ap 0 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xpeak_load_n an 0 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
vac_l vctrl_l 0 dc {vdd/2} ac 1
.nodeset v(ap)=0.6 v(an)=0.6 v(xvco.bp)=0.6 v(xvco.bn)=0.6

.control
* Operating point by a transient of 50 us from zero, with Newton, gmin and source stepping off.
* From zero, Newton's first step leaves each core's tap stack with almost no conductance under
* its mirror, so tap3 and the slices biased from it land near -150 V, where the cosh in the kit
* varactor's charge expression overflows. Gmin stepping and source stepping each do the same at
* some corner. In the transient every node moves from zero at a finite rate. Every analysis
* repeats it, so the filter and the parked pump, which need none of it, run in model_park.sp.
* cvctrl_f from 20, 50 and 200 us agrees within 2e-5 at tt.
optran 0 0 0 100n 50u 0
set wr_singlescale
set wr_vecnames
ac lin 1 10e6 10e6
let cvctrl_f = imag(-i(vac_l)) / (2*pi*10e6)
print cvctrl_f > model_loads_cv.txt
.endc
.end
