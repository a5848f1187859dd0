Loop bench: the whole loop's state from ngspice's transient start-up
.include cells_and_corner.spice
.include @TOP@/loop_core.spice
.include @TOP@/vco.spice
.include @TOP@/clkpath.spice
.include @TOP@/aboc.spice
.include @STDCELLS@
* The pump stays parked and vctrl held past the end of the start-up
.param ref_delay=@REF_DELAY@ pump_at=1 release=1 vset=@VSET@
.include @BENCHES@/loop_drive.sp

* LOOP AND LOADS
* As in loop_transistor.sp
xaboc vdd 0 ref clk1g tap vctrl amp_hi late hi settle park cp_en hi lo @TRIM_BITS@ @CODE_BITS@ hi aboc
rpin clk1g pin 15
cpin_wire pin 0 20f
cpin pin 0 300f
xtap_load tap 0 0 vbench vbench tap_b sky130_fd_sc_hd__inv_1

* Newton, gmin and source stepping all fail on the whole deck (the kit varactor's model
* overflows a cosh), so the state comes from the transient start-up, with the step and length
* the bench gives
.control
optran @OPTRAN@
op
set wr_singlescale
set wr_vecnames
wrdata loop_op.txt all
.endc
.end
