* Bias start-up bench: supply ramp, enable step and a DC reference
.include cells_and_corner.spice
.include @STDCELLS@

* SUPPLY RAMP WITH EN HIGH
vsa vdda 0 pwl(0 0 1u {vdd})
xbufa vdda 0 0 vdda vdda ena sky130_fd_sc_hd__buf_2
xbiasa vdda 0 ena cpa vcoa cmla c2ca pda rega bias_beta
vma_cp cpa cpa_d 0
vma_vco vcoa vcoa_d 0
vma_cml cmla cmla_d 0
vma_c2c c2ca c2ca_d 0
vma_pd pda pda_d 0
vma_reg rega rega_d 0
xra_cp cpa_d cpa_d 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xra_vco vcoa_d vcoa_d 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xra_vco2 vcoa_d vcoa_d 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xra_cml cmla_d cmla_d 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xra_c2c c2ca_d c2ca_d 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xra_pd pda_d pda_d 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xra_reg rega_d rega_d 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ENABLE STEP AT 1 US
vsb vddb 0 {vdd}
* The pulse drives the buffer input directly. A series resistor here would form a sub-ps
* RC pole that makes the trapezoidal rule ring at every step.
vinb inb 0 pulse(0 {vdd} 1u 100p 100p 1 2)
xbufb inb 0 0 vddb vddb enb sky130_fd_sc_hd__buf_2
xbiasb vddb 0 enb cpb vcob cmlb c2cb pdb regb bias_beta
vmb_cp cpb cpb_d 0
vmb_vco vcob vcob_d 0
vmb_cml cmlb cmlb_d 0
vmb_c2c c2cb c2cb_d 0
vmb_pd pdb pdb_d 0
vmb_reg regb regb_d 0
xrb_cp cpb_d cpb_d 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrb_vco vcob_d vcob_d 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrb_vco2 vcob_d vcob_d 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrb_cml cmlb_d cmlb_d 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrb_c2c c2cb_d c2cb_d 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrb_pd pdb_d pdb_d 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrb_reg regb_d regb_d 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* DC REFERENCE
vsc vddc 0 {vdd}
xbufc vddc 0 0 vddc vddc enc sky130_fd_sc_hd__buf_2
xbiasc vddc 0 enc cpc vcoc cmlc c2cc pdc regc bias_beta
vmc_cp cpc cpc_d 0
vmc_vco vcoc vcoc_d 0
vmc_cml cmlc cmlc_d 0
vmc_c2c c2cc c2cc_d 0
vmc_pd pdc pdc_d 0
vmc_reg regc regc_d 0
xrc_cp cpc_d cpc_d 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrc_vco vcoc_d vcoc_d 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrc_vco2 vcoc_d vcoc_d 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrc_cml cmlc_d cmlc_d 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrc_c2c c2cc_d c2cc_d 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrc_pd pdc_d pdc_d 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrc_reg regc_d regc_d 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* THE LOOP FILTER
* Icp*R is the pump's reference current times the filter's own resistor, read by AC at the zero
* (340 kHz): the voltage on the zero node gives C1 from the current into vctrl, and then R
xfilter vctrl_f 0 lpf
vac_f vctrl_f 0 dc 0 ac 1

* xmu below 0.5 damps the step-to-step ringing that the trapezoidal rule leaves on the
* stiff logic nodes after the enable edge.
.option method=trap xmu=0.495

.control
op
let cp_dc = i(vmc_cp)
let vco_dc = i(vmc_vco)
let cml_dc = i(vmc_cml)
let c2c_dc = i(vmc_c2c)
let pd_dc = i(vmc_pd)
let reg_dc = i(vmc_reg)
print cp_dc vco_dc cml_dc c2c_dc pd_dc reg_dc > bias_op.txt

ac lin 1 340e3 340e3
let w = 2*pi*340e3
let h = v(xfilter.zero)
let iin = -i(vac_f)
let filter_c1_f = real(iin) / (-w * imag(h))
let rref_ohm = imag(1 / h) / (w * filter_c1_f)
print rref_ohm filter_c1_f > bias_filter.txt

tran 2n 10u 0 10n
set wr_singlescale
set wr_vecnames
wrdata bias_tran.txt i(vma_cp) i(vma_vco) i(vma_cml) i(vma_c2c) i(vma_pd) i(vma_reg) i(vmb_cp) i(vmb_vco) i(vmb_cml) i(vmb_c2c) i(vmb_pd) i(vmb_reg) v(vddb) i(vsb)
.endc
.end
