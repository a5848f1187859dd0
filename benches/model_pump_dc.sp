* Model bench: pump source and sink currents against vctrl at every current setting
.include cells_and_corner.spice
.include @STDCELLS@

* SUPPLY AND CONTROL BITS
* The current setting comes from two bench sources through kit buffers, as from the logic
vdd vdd 0 {vdd}
vbit_s1 bit_s1 0 0
vbit_s0 bit_s0 0 0
xtie 0 0 vdd vdd hi lo sky130_fd_sc_hd__conb_1

* SOURCE COPY: UP HELD ON
xbias_u vdd 0 en_u ib_u ibv_u ibm_u ibc_u ibp_u ibr_u bias_beta
xld_v_u ibv_u ibv_u 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xld_m_u ibm_u ibm_u 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xld_c_u ibc_u ibc_u 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xld_p_u ibp_u ibp_u 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xld_r_u ibr_u ibr_u 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xb_en_u hi 0 0 vdd vdd en_u sky130_fd_sc_hd__buf_1
xb_pk_u lo 0 0 vdd vdd park_u sky130_fd_sc_hd__buf_1
xb_s1_u bit_s1 0 0 vdd vdd isel1_u sky130_fd_sc_hd__buf_1
xb_s0_u bit_s0 0 0 vdd vdd isel0_u sky130_fd_sc_hd__buf_1
xsu_u hi 0 0 vdd vdd up_u sky130_fd_sc_hd__buf_2
xsub_u hi 0 0 vdd vdd upb_u sky130_fd_sc_hd__inv_2
xsd_u lo 0 0 vdd vdd dn_u sky130_fd_sc_hd__buf_2
xsdb_u lo 0 0 vdd vdd dnb_u sky130_fd_sc_hd__inv_2
xcp_u vdd 0 ib_u up_u upb_u dn_u dnb_u park_u en_u isel1_u isel0_u vctrl_u cp

* SINK COPY: DN HELD ON
xbias_d vdd 0 en_d ib_d ibv_d ibm_d ibc_d ibp_d ibr_d bias_beta
xld_v_d ibv_d ibv_d 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xld_m_d ibm_d ibm_d 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xld_c_d ibc_d ibc_d 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xld_p_d ibp_d ibp_d 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xld_r_d ibr_d ibr_d 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xb_en_d hi 0 0 vdd vdd en_d sky130_fd_sc_hd__buf_1
xb_pk_d lo 0 0 vdd vdd park_d sky130_fd_sc_hd__buf_1
xb_s1_d bit_s1 0 0 vdd vdd isel1_d sky130_fd_sc_hd__buf_1
xb_s0_d bit_s0 0 0 vdd vdd isel0_d sky130_fd_sc_hd__buf_1
xsu_d lo 0 0 vdd vdd up_d sky130_fd_sc_hd__buf_2
xsub_d lo 0 0 vdd vdd upb_d sky130_fd_sc_hd__inv_2
xsd_d hi 0 0 vdd vdd dn_d sky130_fd_sc_hd__buf_2
xsdb_d hi 0 0 vdd vdd dnb_d sky130_fd_sc_hd__inv_2
xcp_d vdd 0 ib_d up_d upb_d dn_d dnb_d park_d en_d isel1_d isel0_d vctrl_d cp

* VCTRL SWEEP
* From 0 to VDD in 20 steps (the stop lies half a step above VDD), so the last point lies on the
* supply, past either compliance end
* Each pin is held through its own kit resistor (about 0.5 kohm), and the current is read at
* the pin's own voltage, because the drop has opposite signs for up and dn.
xhold_u vctrl_u hold_u 0 sky130_fd_pr__res_high_po_1p41 l=1
xhold_d vctrl_d hold_d 0 sky130_fd_pr__res_high_po_1p41 l=1
vmeas_u vset hold_u 0
vmeas_d vset hold_d 0
vset vset 0 0.9

* Every point of the sweep ends in gmin stepping, so each starts there. KLU solves the same
* points faster.
.options noopiter klu

.control
set wr_singlescale
set wr_vecnames
dc vset 0 @SWEEP_END@ @STEP@
wrdata model_pump_dc_0.txt v(vctrl_u) i(vmeas_u) v(vctrl_d) i(vmeas_d)
alter vbit_s0 dc = @VDD@
dc vset 0 @SWEEP_END@ @STEP@
wrdata model_pump_dc_1.txt v(vctrl_u) i(vmeas_u) v(vctrl_d) i(vmeas_d)
alter vbit_s1 dc = @VDD@
alter vbit_s0 dc = 0
dc vset 0 @SWEEP_END@ @STEP@
wrdata model_pump_dc_2.txt v(vctrl_u) i(vmeas_u) v(vctrl_d) i(vmeas_d)
alter vbit_s0 dc = @VDD@
dc vset 0 @SWEEP_END@ @STEP@
wrdata model_pump_dc_3.txt v(vctrl_u) i(vmeas_u) v(vctrl_d) i(vmeas_d)
.endc
.end
