* Pump bench: charge per reference cycle from the moment the pump is enabled, both signs, with
* the PFD, the real filter and the oscillator's vctrl load
.include cells_and_corner.spice
.include @STDCELLS@
* cv_side: side of the MIM plate that stands in for the cores' vctrl load
.include pump_first.param

* SUPPLY AND CONTROL BITS
* The pump is off and parked until 8 ns, half way between two reference edges; then park falls
* and en rises together, as the sequencer's acquire step does. isel 10.
vdd vdd 0 {vdd}
vbit_en bit_en 0 pwl(0 0 8n 0 8.05n {vdd})
vbit_park bit_park 0 pwl(0 {vdd} 8n {vdd} 8.05n 0)
xtie 0 0 vdd vdd hi lo sky130_fd_sc_hd__conb_1

* REFERENCE AND FEEDBACK
* The sources fall at 4 + 8k ns, and the kit inverters turn that into the PFD's rising edges.
* From the acquire step on, fb alternates between late and early by the same lag each cycle, so
* vctrl stays put; copy p starts late (an up pulse first), copy n early.
vref ref_src 0 pulse(0 {vdd} 0 40p 40p 3.96n 8n)
vfb_p fb_src_p 0 pwl(@FB_P@)
vfb_n fb_src_n 0 pwl(@FB_N@)

* COPY P
rref_p ref_src ref_in_p 50
rfb_p fb_src_p fb_in_p 50
xref_p ref_in_p 0 0 vdd vdd ref_p sky130_fd_sc_hd__inv_1
xfb_p fb_in_p 0 0 vdd vdd fb_p sky130_fd_sc_hd__inv_1
xpfd_p vdd 0 ref_p fb_p up_p upb_p dn_p dnb_p late_p pfd
xlate_p 0 late_p vdd 0 0 vdd vdd late_q_p sky130_fd_sc_hd__dfrtp_1
xbias_p vdd 0 hi ib_p ibv_p ibm_p ibc_p ibp_p ibr_p bias_beta
xld_v_p ibv_p ibv_p 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xld_m_p ibm_p ibm_p 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xld_c_p ibc_p ibc_p 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xld_p_p ibp_p ibp_p 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xld_r_p ibr_p ibr_p 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xb_en_p bit_en 0 0 vdd vdd en_p sky130_fd_sc_hd__buf_1
xb_pk_p bit_park 0 0 vdd vdd park_p sky130_fd_sc_hd__buf_1
xb_s1_p hi 0 0 vdd vdd isel1_p sky130_fd_sc_hd__buf_1
xb_s0_p lo 0 0 vdd vdd isel0_p sky130_fd_sc_hd__buf_1
xcp_p vdd 0 ib_p up_p upb_p dn_p dnb_p park_p en_p isel1_p isel0_p vctrl_p cp
xfilter_p vctrl_p 0 lpf
xcores_p vctrl_p 0 sky130_fd_pr__cap_mim_m3_1 w={cv_side} l={cv_side}

* COPY N
rref_n ref_src ref_in_n 50
rfb_n fb_src_n fb_in_n 50
xref_n ref_in_n 0 0 vdd vdd ref_n sky130_fd_sc_hd__inv_1
xfb_n fb_in_n 0 0 vdd vdd fb_n sky130_fd_sc_hd__inv_1
xpfd_n vdd 0 ref_n fb_n up_n upb_n dn_n dnb_n late_n pfd
xlate_n 0 late_n vdd 0 0 vdd vdd late_q_n sky130_fd_sc_hd__dfrtp_1
xbias_n vdd 0 hi ib_n ibv_n ibm_n ibc_n ibp_n ibr_n bias_beta
xld_v_n ibv_n ibv_n 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xld_m_n ibm_n ibm_n 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xld_c_n ibc_n ibc_n 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xld_p_n ibp_n ibp_n 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xld_r_n ibr_n ibr_n 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xb_en_n bit_en 0 0 vdd vdd en_n sky130_fd_sc_hd__buf_1
xb_pk_n bit_park 0 0 vdd vdd park_n sky130_fd_sc_hd__buf_1
xb_s1_n hi 0 0 vdd vdd isel1_n sky130_fd_sc_hd__buf_1
xb_s0_n lo 0 0 vdd vdd isel0_n sky130_fd_sc_hd__buf_1
xcp_n vdd 0 ib_n up_n upb_n dn_n dnb_n park_n en_n isel1_n isel0_n vctrl_n cp
xfilter_n vctrl_n 0 lpf
xcores_n vctrl_n 0 sky130_fd_pr__cap_mim_m3_1 w={cv_side} l={cv_side}

* KLU gives the same waveforms as the default solver in less time
.options klu

.control
save v(vctrl_p) v(vctrl_n) @m.xcp_p.xup.msky130_fd_pr__pfet_01v8[id] @m.xcp_p.xdn.msky130_fd_pr__nfet_01v8[id] @m.xcp_n.xup.msky130_fd_pr__pfet_01v8[id] @m.xcp_n.xdn.msky130_fd_pr__nfet_01v8[id]
tran 5p @STOP@ 0 20p
* Net current into vctrl at each pump's switch channels, positive into the filter
let i_p = @m.xcp_p.xup.msky130_fd_pr__pfet_01v8[id] - @m.xcp_p.xdn.msky130_fd_pr__nfet_01v8[id]
let i_n = @m.xcp_n.xup.msky130_fd_pr__pfet_01v8[id] - @m.xcp_n.xdn.msky130_fd_pr__nfet_01v8[id]
set wr_singlescale
set wr_vecnames
wrdata pump_first.txt i_p i_n v(vctrl_p) v(vctrl_n)
.endc
.end
