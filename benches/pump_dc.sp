* Pump bench: source or sink current against vctrl at every current setting
.include cells_and_corner.spice
.include @STDCELLS@

* SUPPLY AND CONTROL BITS
vdd vdd 0 {vdd}
vbit_s1 bit_s1 0 0
vbit_s0 bit_s0 0 0
xtie 0 0 vdd vdd hi lo sky130_fd_sc_hd__conb_1

* PUMP WITH ONE SWITCH HELD ON
* The bench runs this deck once with up held on (UP hi, DN lo) and once with dn held on. One
* copy a run, because gmin stepping on both copies together took about 2.4 times the CPU of one
* per iteration.
xbias vdd 0 hi ib ibv ibm ibc ibp ibr bias_beta
xld_v ibv ibv 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xld_m ibm ibm 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xld_c ibc ibc 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xld_p ibp ibp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xld_r ibr ibr 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
xb_en hi 0 0 vdd vdd en sky130_fd_sc_hd__buf_1
xb_pk lo 0 0 vdd vdd park sky130_fd_sc_hd__buf_1
xb_s1 bit_s1 0 0 vdd vdd isel1 sky130_fd_sc_hd__buf_1
xb_s0 bit_s0 0 0 vdd vdd isel0 sky130_fd_sc_hd__buf_1
xsu @UP@ 0 0 vdd vdd up sky130_fd_sc_hd__buf_2
xsub @UP@ 0 0 vdd vdd upb sky130_fd_sc_hd__inv_2
xsd @DN@ 0 0 vdd vdd dn sky130_fd_sc_hd__buf_2
xsdb @DN@ 0 0 vdd vdd dnb sky130_fd_sc_hd__inv_2
xcp vdd 0 ib up upb dn dnb park en isel1 isel0 vctrl cp

* VCTRL SWEEP
* The pin is held through a kit resistor (about 0.5 kohm) and read at its own voltage, because
* the drop moves it 0.05 to 0.15 V above vset for up and below it for dn. The bench sweeps each
* side over the vset range that covers 0.4 to 1.4 V at the pin.
xhold vctrl hold 0 sky130_fd_pr__res_high_po_1p41 l=1
vmeas vset hold 0
vset vset 0 0.9

* Every point ends in gmin stepping, because Newton from the point before does not converge with
* the trim and servo loops. noopiter skips the plain Newton pass that fails ahead of it.
.options noopiter

.control
set wr_singlescale
set wr_vecnames
dc vset @FROM@ @TO@ 0.1
wrdata @OUT@_0.txt v(vctrl) i(vmeas)
alter vbit_s0 dc = @VDD@
dc vset @FROM@ @TO@ 0.1
wrdata @OUT@_1.txt v(vctrl) i(vmeas)
alter vbit_s1 dc = @VDD@
alter vbit_s0 dc = 0
dc vset @FROM@ @TO@ 0.1
wrdata @OUT@_2.txt v(vctrl) i(vmeas)
alter vbit_s0 dc = @VDD@
dc vset @FROM@ @TO@ 0.1
wrdata @OUT@_3.txt v(vctrl) i(vmeas)
.endc
.end
