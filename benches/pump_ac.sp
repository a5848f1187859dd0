* Pump bench: vctrl load of the pump and both oscillator cores at 10 MHz, and the filter's values
.include cells_and_corner.spice
.include @STDCELLS@

* SUPPLY AND CONTROL BITS
vdd vdd 0 {vdd}
xtie 0 0 vdd vdd hi lo sky130_fd_sc_hd__conb_1

* PUMP IDLE WITH BOTH CORES ON VCTRL
* Dual-core mode at trim 8, the cores on ib_vco and ib_c2c of the same bias block
xbias_c vdd 0 hi ib_c ibv_c ibm_c ibc_c ibp_c ibr_c bias_beta
xld_m_c ibm_c ibm_c 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xld_p_c ibp_c ibp_c 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xld_r_c ibr_c ibr_c 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xb_en_c hi 0 0 vdd vdd en_c sky130_fd_sc_hd__buf_1
xb_pk_c lo 0 0 vdd vdd park_c sky130_fd_sc_hd__buf_1
xb_s1_c hi 0 0 vdd vdd isel1_c sky130_fd_sc_hd__buf_1
xb_s0_c lo 0 0 vdd vdd isel0_c sky130_fd_sc_hd__buf_1
xsu_c lo 0 0 vdd vdd up_c sky130_fd_sc_hd__buf_2
xsub_c lo 0 0 vdd vdd upb_c sky130_fd_sc_hd__inv_2
xsd_c lo 0 0 vdd vdd dn_c sky130_fd_sc_hd__buf_2
xsdb_c lo 0 0 vdd vdd dnb_c sky130_fd_sc_hd__inv_2
xcp_c vdd 0 ib_c up_c upb_c dn_c dnb_c park_c en_c isel1_c isel0_c vctrl_c cp
xtr4 lo 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_1
xtr3 hi 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_1
xtr2 lo 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_1
xtr1 lo 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_1
xtr0 lo 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_1
xon hi 0 0 vdd vdd on sky130_fd_sc_hd__buf_1
xonb lo 0 0 vdd vdd onb sky130_fd_sc_hd__buf_1
xshort lo 0 0 vdd vdd short_b sky130_fd_sc_hd__buf_1
xcore_a vdd 0 pa na vctrl_c ibv_c trim4 trim3 trim2 trim1 trim0 en_c vco_core
xcore_b vdd 0 pb nb vctrl_c ibc_c trim4 trim3 trim2 trim1 trim0 en_c vco_core
xcoil pa na pb nb 0 coil
xmode pa na pb nb on onb short_b vdd 0 mode_sw
vac_c vctrl_c 0 dc @VSET@ ac 1
* Operating point by a transient from the starting values below (the tanks at their common mode,
* each core's taps, the slices at their taps, the tail's servo nodes, from a settled oscillator
* run at ff_cold, schematic), with Newton, gmin and source stepping off, as in the model bench's
* loads deck. The loads are read after 10 and after 20 us, and the bench stops unless the two
* agree. Newton or gmin stepping from these values still threw the kit
* varactor's cosh out of range in some mismatch samples at tt: the tap stacks lose their
* conductance under their mirrors and the slices biased from tap3 swing far negative.
.nodeset v(pa)=0.7 v(na)=0.7 v(pb)=0.7 v(nb)=0.7
.nodeset v(xcore_a.tap1)=0.70 v(xcore_a.tap2)=1.03 v(xcore_a.tap3)=1.37
.nodeset v(xcore_b.tap1)=0.70 v(xcore_b.tap2)=1.03 v(xcore_b.tap3)=1.37
.nodeset v(xcore_a.vp1)=0.70 v(xcore_a.vn1)=0.70 v(xcore_a.vp2)=1.03 v(xcore_a.vn2)=1.03
.nodeset v(xcore_a.vp3)=1.37 v(xcore_a.vn3)=1.37
.nodeset v(xcore_b.vp1)=0.70 v(xcore_b.vn1)=0.70 v(xcore_b.vp2)=1.03 v(xcore_b.vn2)=1.03
.nodeset v(xcore_b.vp3)=1.37 v(xcore_b.vn3)=1.37
.nodeset v(xcore_a.vrm)=0.77 v(xcore_a.top)=1.39 v(xcore_a.pbias)=1.11 v(xcore_a.vgs)=0.76
.nodeset v(xcore_b.vrm)=0.77 v(xcore_b.top)=1.39 v(xcore_b.pbias)=1.11 v(xcore_b.vgs)=0.76

* PUMP ALONE
xbias_o vdd 0 hi ib_o ibv_o ibm_o ibc_o ibp_o ibr_o bias_beta
xld_v_o ibv_o ibv_o 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xld_m_o ibm_o ibm_o 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xld_c_o ibc_o ibc_o 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xld_p_o ibp_o ibp_o 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xld_r_o ibr_o ibr_o 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xb_en_o hi 0 0 vdd vdd en_o sky130_fd_sc_hd__buf_1
xb_pk_o lo 0 0 vdd vdd park_o sky130_fd_sc_hd__buf_1
xb_s1_o hi 0 0 vdd vdd isel1_o sky130_fd_sc_hd__buf_1
xb_s0_o lo 0 0 vdd vdd isel0_o sky130_fd_sc_hd__buf_1
xsu_o lo 0 0 vdd vdd up_o sky130_fd_sc_hd__buf_2
xsub_o lo 0 0 vdd vdd upb_o sky130_fd_sc_hd__inv_2
xsd_o lo 0 0 vdd vdd dn_o sky130_fd_sc_hd__buf_2
xsdb_o lo 0 0 vdd vdd dnb_o sky130_fd_sc_hd__inv_2
xcp_o vdd 0 ib_o up_o upb_o dn_o dnb_o park_o en_o isel1_o isel0_o vctrl_o cp
vac_o vctrl_o 0 dc @VSET@ ac 1

* FILTER ALONE
xfilter vctrl_f 0 lpf
vac_f vctrl_f 0 dc @VSET@ ac 1

.control
optran 0 0 0 100n 10u 0
ac lin 1 10e6 10e6
let cv_all_first = imag(-i(vac_c)) / (2*pi*10e6)
let cv_pump_first = imag(-i(vac_o)) / (2*pi*10e6)
print cv_all_first cv_pump_first
optran 0 0 0 100n 20u 0
ac lin 1 10e6 10e6
let cv_all = imag(-i(vac_c)) / (2*pi*10e6)
let cv_pump = imag(-i(vac_o)) / (2*pi*10e6)
print cv_all cv_pump
* C1 from the real part of the filter's input current and R from the zero node, because the
* series resistor is not seen at DC; C2 is the rest of the input current's imaginary part
ac lin 1 340e3 340e3
let w = 2*pi*340e3
let h = v(xfilter.zero)
let iin = -i(vac_f)
let c1 = real(iin) / (-w * imag(h))
let rzero = imag(1 / h) / (w * c1)
let c2 = (imag(iin) - w * c1 * real(h)) / w
print c1 rzero c2
.endc
.end
