Loop bench: the whole loop on transistors from its start state
.include cells_and_corner.spice
.include @TOP@/loop_core.spice
.include @TOP@/vco.spice
.include @TOP@/clkpath.spice
.include @TOP@/aboc.spice
.include @STDCELLS@
.param ref_delay=@ARM@ pump_at=@ARM@ release=@ARM@ vset=@VSET@
.include @BENCHES@/loop_drive.sp

* LOOP
* Dual-core at the preset code and trim, isel 10
xaboc vdd 0 ref clk1g tap vctrl amp_hi late hi settle park cp_en hi lo @TRIM_BITS@ @CODE_BITS@ hi aboc

* OUTPUT AND TAP LOADS
* Output pin: 300 fF behind an estimated 150 um of met3 (15 ohm, 20 fF)
rpin clk1g pin 15
cpin_wire pin 0 20f
cpin pin 0 300f
* Tap into a kit flip-flop clock pin of the logic
xtap_load tap 0 0 vbench vbench tap_b sky130_fd_sc_hd__inv_1

* START STATE
* The operating point holds every node the start state gives and solves the oscillator's other
* nodes around them (see the loop notes)
.include loop_ic.spice
.ic v(vctrl)=@VSET@ v(xaboc.xloop.xlpf.zero)=@VSET@ v(preset)=@VSET@

.options method=trap klu
.tran 5p @LIMIT@ 0 5p
.control
set wr_singlescale
set wr_vecnames
save v(ref) v(xaboc.fb) v(vctrl) v(xaboc.ap) v(xaboc.an) v(vdd) i(vdd) v(xaboc.vddclk)
+ v(xaboc.xclk.clk125m) v(xaboc.xloop.xreg.damp)
+ @m.xaboc.xloop.xcp.xup.msky130_fd_pr__pfet_01v8[id] @m.xaboc.xloop.xcp.xdn.msky130_fd_pr__nfet_01v8[id]
+ @m.xaboc.xloop.xreg.xmpass.msky130_fd_pr__pfet_01v8[id] @m.xaboc.xloop.xreg.xmbleed.msky130_fd_pr__nfet_01v8[id]
stop when time > @PAUSE@
run

* STOPS
* At each stop the vectors so far are written and the bench gives the next commands: the
* reference, acquire and release with the next stop, or quit
repeat @PAUSES@
  let i_pump = @m.xaboc.xloop.xcp.xup.msky130_fd_pr__pfet_01v8[id] - @m.xaboc.xloop.xcp.xdn.msky130_fd_pr__nfet_01v8[id]
* i_rail is what the pass device gives beyond the regulator's own bleeder
  let i_rail = @m.xaboc.xloop.xreg.xmpass.msky130_fd_pr__pfet_01v8[id] - @m.xaboc.xloop.xreg.xmbleed.msky130_fd_pr__nfet_01v8[id]
  wrdata @OUT@.txt v(ref) v(xaboc.fb) v(vctrl) v(xaboc.ap) v(xaboc.an) v(vdd) i(vdd) v(xaboc.vddclk)
+ v(xaboc.xclk.clk125m) i_pump i_rail v(xaboc.xloop.xreg.damp)
  shell sh @OUT@.pause
  delete all
  source @OUT@.resume
end
.endc
.end
