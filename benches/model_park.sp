* Model bench: filter values, park voltage and park source resistance
.include cells_and_corner.spice
.include @STDCELLS@

* SUPPLY AND CONTROL BITS
vdd vdd 0 {vdd}
xtie 0 0 vdd vdd hi lo sky130_fd_sc_hd__conb_1

* FILTER ALONE
xfilter vctrl_f 0 lpf
vac_f vctrl_f 0 dc {vdd/2} ac 1

* PUMP PARKED
* The pump holds vctrl at mid-rail only with both park and en set; the filter is on vctrl, and
* a 1 A AC current gives the source impedance of the park path
xbias_p vdd 0 en_p ib_p ibv_p ibm_p ibc_p ibp_p ibr_p bias_beta
xld_v_p ibv_p ibv_p 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xld_m_p ibm_p ibm_p 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xld_c_p ibc_p ibc_p 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xld_p_p ibp_p ibp_p 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xld_r_p ibr_p ibr_p 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xb_en_p hi 0 0 vdd vdd en_p sky130_fd_sc_hd__buf_1
xb_pk_p hi 0 0 vdd vdd park_p sky130_fd_sc_hd__buf_1
xb_cp_p hi 0 0 vdd vdd cpen_p sky130_fd_sc_hd__buf_1
xb_s1_p hi 0 0 vdd vdd isel1_p sky130_fd_sc_hd__buf_1
xb_s0_p lo 0 0 vdd vdd isel0_p sky130_fd_sc_hd__buf_1
xsu_p lo 0 0 vdd vdd up_p sky130_fd_sc_hd__buf_2
xsub_p lo 0 0 vdd vdd upb_p sky130_fd_sc_hd__inv_2
xsd_p lo 0 0 vdd vdd dn_p sky130_fd_sc_hd__buf_2
xsdb_p lo 0 0 vdd vdd dnb_p sky130_fd_sc_hd__inv_2
xcp_p vdd 0 ib_p up_p upb_p dn_p dnb_p park_p cpen_p isel1_p isel0_p vctrl_p cp
xfilter_p vctrl_p 0 lpf
iac_p 0 vctrl_p dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
op
let park_v = v(vctrl_p)
print park_v > model_park_op.txt
ac lin 1 340e3 340e3
let w = 2*pi*340e3
let h = v(xfilter.zero)
let iin = -i(vac_f)
let filter_c1_f = real(iin) / (-w * imag(h))
let filter_r_ohm = imag(1 / h) / (w * filter_c1_f)
let filter_c2_f = (imag(iin) - w * filter_c1_f * real(h)) / w
print filter_r_ohm filter_c1_f filter_c2_f > model_park_filter.txt
ac lin 1 100 100
let park_r_ohm = 1 / real(1 / v(vctrl_p))
print park_r_ohm > model_park_r.txt
.endc
.end
