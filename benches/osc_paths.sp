* Oscillator supply paths @NAME@: code @CODE@, dual @DUAL@, vctrl @VCTRL@, trim @TRIM@
.include osc_cells_held.spice
.include osc_vco_held.spice
.include @STDCELLS@

* SUPPLIES
* As in osc_run.sp, with the detector's supply on the cores path. The control script gives one
* path at a time an AC magnitude of 1.
vsup vdd 0 dc {vdd} ac 0
vpeak vddp vdd 0
vtail vdd_tail 0 dc {vdd} ac 0
vladder vdd_ladder 0 dc {vdd} ac 0
vaux vdda 0 dc {vdd} ac 0
vclk vddclk 0 {0.85*vdd}
vctl vctrl 0 @VCTRL@

* TAIL NODE HELD
* Core A's tail node is held at its mean over the settled run of the same settings, so its tail
* and servo sit at the V_DS they have while the tank swings. Core A's tail current and taps then
* depend on core B only through the tank, which the hold cuts off from the tail. The swinging
* core's own response at the tail node comes from the settled runs and closes the loop in the
* bench script.
vhold top_a 0 dc @TOP_A@ ac 0

* BIAS
xen 0 0 vdda vdda en_bias tie_low sky130_fd_sc_hd__conb_1
xbias vdda 0 en_bias ib_cp ib_vco ib_cml ib_c2c ib_pd ib_reg bias_beta
vsense_a ib_vco ib_a 0
vsense_b ib_vco ib_b 0
xd_ib_cp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd_ib_c2c ib_c2c ib_c2c 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd_ib_reg ib_reg ib_reg 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CONTROLS
vt4 t4 0 @T4@
vt3 t3 0 @T3@
vt2 t2 0 @T2@
vt1 t1 0 @T1@
vt0 t0 0 @T0@
vc5 c5 0 @C5@
vc4 c4 0 @C4@
vc3 c3 0 @C3@
vc2 c2 0 @C2@
vc1 c1 0 @C1@
vc0 c0 0 @C0@
vdual dual 0 @DUAL_LEVEL@

* OSCILLATOR AND CORE A LOADS
xvco vdd 0 vctrl ib_a ib_b t4 t3 t2 t1 t0 c5 c4 c3 c2 c1 c0 dual ap an vdd_tail vdd_ladder top_a top_b vco
xdiv vddclk 0 ap an ib_cml qp qn div_cml2
xlqp qp 0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xlqn qn 0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xpeak vddp 0 ap an ib_pd amp_hi peak_det

.options noopiter klu

* The ladder mirror's saturation voltage at the operating point goes to @NAME@.mirror. The
* transfer at 1 Hz stands for the DC value that each path's transfer is normalised to.
* Every line of @NAME@.transfer holds the path, the frequency and the quantity, then the real
* and imaginary parts.
* Each ac sweep takes two of the frequencies as the ends of three linear points, because every
* ac command solves the operating point again and that takes most of the run. A sweep of two
* points would give only its start.
.control
op
let vdsat = abs(@@MIRROR@[vdsat])
echo "mirror_vdsat $&vdsat" > @NAME@.mirror
set highs = ( @TONES_HIGH@ )
foreach path vsup vtail vladder vaux vhold
  alter $path acmag=1
  set pair = 1
  foreach low @TONES_LOW@
    set high = $highs[$pair]
    ac lin 3 $low $high
    set tone = $low
    foreach point 0 2
      let tail_re = real(@TAIL_CURRENT@[$point])
      let tail_im = imag(@TAIL_CURRENT@[$point])
      echo "transfer $path $tone tail $&tail_re $&tail_im" >> @NAME@.transfer
      foreach node @LADDER_NODES@
        let node_re = real(v($node)[$point])
        let node_im = imag(v($node)[$point])
        echo "transfer $path $tone $node $&node_re $&node_im" >> @NAME@.transfer
      end
      set tone = $high
    end
    let next = $pair + 1
    set pair = "$&next"
  end
  alter $path acmag=0
end
.endc
.end
