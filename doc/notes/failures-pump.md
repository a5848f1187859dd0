# Pump and PFD failures

## PFD rings while the clock is high

With reset_b taken straight from a nand2 of the two Q outputs, the up and dn outputs
toggled at about 750 ps for the whole high half of the clock at tt. The nand releases
the reset as soon as the first Q falls, and by then the master latch of the
sky130_fd_sc_hd__dfrtp_1 has not cleared, so the transparent slave sets Q again.
Fix: two NMOS keepers on reset_b, driven by an and2 of the Q outputs and a buffer
after it, hold the reset one and two gate delays longer. The falling edge of reset_b
is untouched, so the up/dn overlap does not grow.

## Reset pulse cannot fit 150 to 250 ps at every corner

The shortest loop of the kit flip-flop (nand fall plus reset-to-Q) measured 148 ps at
ff_cold, 203 ps at tt and 289 ps at ss_hot with light loads. The spread of kit logic
between ff_cold and ss_hot is near 1.9, wider than the 1.67 of the window, so no choice
of delay cells meets both ends. The kit loop stays, and the row stays open.

The attempts, each run at vctrl 0.9 V and isel 10 with the pump as load in scratch decks with the
pump bench's drive and the corner headers of signoff (schematic), unless the row names a bench:

| attempt | change | reset pulse tt / ss_hot / ff_cold (ps) |
|---|---|---|
| 1 | kit loop as built (nand2, two keepers) | 254 / 362 / 188 |
| 2 | C-element of L = 0.5 um devices, keeper L = 4 um | 365 / 549 / 256 |
| 3 | C-element of L = 0.15 um devices, keeper L = 8 um | no pulse: the operating point left the C-element in reset, so up and dn never rose |
| 4 | reset path of our own: a PTAT ramp (weak-inversion beta multiplier, K = 8, 17 kohm) ends the pulse through nands of Q and `reset_b` on the outputs; 22 um ramp source, `nand2_2`-size gates, `inv_2` outputs | 218 / 182 / 242; pump bench at tt 219.2 |
| 5 | as 4 with gates and output inverters at twice the drive, a 30 um ramp source and a faster reset driver | 247 / 243 / 257 |
| 6 | as 5 with a 40 um ramp source | 233.5 / 227.5 (pump bench) / 240 |

The long devices of attempt 2 spread 2.14 times between ff_cold and ss_hot, more than the kit
logic, because their overdrive at 1.71 V and 125 C is small.

The ramp of attempts 4 to 6 takes the gates' opposite trend: its current rises 1.75 times from
ff_cold to ss_hot (more than the 1.26 of T/R, through the mirror's output conductance and the
supply), so the ramp is shortest at ss_hot while the gates are slowest. With a 2 um wide core
mirror the ramp node carried its own source's drain and the pulse ran 568 / 505 / 635 ps; at
8 uA/um in the mirror (0.5 um) it came to 223 / 204 / 237 ps. A 0.84 um clear device let the idle
ramp rise toward the threshold at ss_hot once the source passed 100 uA, so it is 2 um wide.

Attempt 4 met the window, but at ss_hot the `inv_2` outputs into the pump's `a21oi_4` and
`nand3_4` inputs made a pulse that peaked at 1.54 V and ended before the pump's latches had
settled: the pump read +12.4 fC at equal phase at 0.9 V and isel 10 (scratch), where the kit loop's
longer pulse gave -0.68 fC, and the pump bench at ss_hot read +1.04 to +17.2 fC (with the 20 um
source switches of the next section). Attempt 5 brought that point to +2.4 fC at ss_hot but ran
over 250 ps at ff_cold. Attempt 6 met the window at every corner, and the pump bench with it read
a first-cycle charge error of 5.07% at tt and 7.89% at ss_hot (5% allowed, met with the kit loop)
and an equal-phase charge of -1.54 to +6.89 fC at ss_hot, so it was taken out. The charge at ss_hot
rose as the pulse shortened (+0.57, +2.4 and +4.0 fC at 0.9 V and isel 10 for 272, 243 and 227 ps,
scratch), which points at the pump's switch drivers (next section) rather than at the PFD.

## Up and dn edges skewed by the pump's gate loads

The up net drove a 20 um PMOS steering gate while dn drove a 6 um NMOS, which put
the dn edge 28 ps ahead at tt. A 7.5 um NMOS gate load on dn and dnb evened them. Since
the switch drivers went in, each of the four PFD outputs drives one nand2_2 input, so
the loads match without the extra gates and they were removed.

## Pump current fell at vctrl = 1.4 V

With the source PMOS at L = 1 um, the up current dropped 4.8% between vctrl 0.4 and
1.4 V at tt. Going to L = 2 um for the PMOS and L = 4 um for the NMOS, at the same
current density, brought the worst up/dn mismatch to under 2.4% at all three corners.
A 1% larger feed into the PMOS diode centres the error at vctrl = 0.9 V.

## Bench ran ten copies at tt

The pump rows include a ten-sample mismatch row at tt, so `signoff sim` without
`--samples 0` started ten transient runs at once. Design runs use `--samples 0`.

## Pump charge not proportional to the phase error

In the loop's settling run a 1 ns start error overshot to 4.2 ns, where the linear
model gives little overshoot. The transfer sweep showed a charge of only 0.70 to 0.87
of Icp times the error for errors of 1 to 4 ns at tt. The 40 uA replica amplifier
could not carry the 200 uA that the dummy node takes while one switch is held on, so
the dummy node fell to 0.2 V (or rose) and `sn` or `sp` followed it. When the other
switch closed at reset, those nodes, loaded by the drains of the wide current
segments, shared charge with `vctrl` in a spike of about -1.1 mA.
Fix: the tail is now 400 uA (ratio 40), with the pair and the mirror 40 um wide, so
the amplifier can carry the 280 uA of isel 11 at ss_hot. The ratio at 1 to 4 ns is now
within 1.2% of 1 at tt.

## Replica amplifier ran out of input range

With the larger tail, a 40 um PMOS mirror needed about 1.05 V of source-gate voltage at
200 uA a side, so the input transistor left saturation above a vctrl of about 1.15 V.
At vctrl = 1.4 V the dummy node sat 0.16 V low at tt.
Fix: the mirror is 120 um wide, which brings the dummy node within 60 mV of vctrl at
1.4 V at every corner.

## Equal-phase charge offset

At equal phase the pump left about -18 fC per cycle at tt. Both steering pairs passed
through a short interval with both switches off near the crossing of their gate
signals, because at mid-rail vctrl the NMOS needs its gate near 1.3 V and the PMOS near
0.35 V. `sp` and `sn` then slewed by about 0.2 V. Lvt steering switches, matched
transmission gates and a third inverter on dnb had moved the offset between -18 and
+14 fC without a clean null.
Fix: make-before-break drivers inside the pump, one cross-coupled nand2_2 pair for each
steering pair. A first try with cross-coupled nor2_2 on the PMOS side gave -25 fC,
because the nor's rising edge (two PMOS in series) could not turn the dummy switch off
within a 250 ps pulse. Nands with an inverter on each PMOS gate gave +2.3 fC with
inv_4 and +0.5 fC with inv_2 at tt.

## varactor model overflow in the AC deck

After the oscillator's varactor bank changed, the operating point of `pump_ac.sp`
printed "out of range for cosh" from the kit varactor during its first Newton steps,
which the bench treats as an error. A `.nodeset` of 0.6 V on the four tank nodes
starts the solver near the real point, and the capacitances read the same as with the
error.

## Last transfer window ran past the end of the run

The first version of the transfer sweep stopped the transient at the end of the last
reference cycle, while the charge window of the +4 ns error closes 2 ns later. The
integral was cut short and read a ratio of 0.81 at ss_hot. The run now lasts one more
period.

## Spur tone window one period short

With the lock run ending at 42 ns, `aboc_meas tone --from 34e-9` rejected the window
as shorter than one period of 125 MHz, because 8 ns times 125 MHz rounds to just under
one. The window now starts at 33.9 ns.

## Late flag set at a 0.5 ns error

The first sampling chain, two `dlygate4sd3_1` and one `clkdlybuf4s50_1` ahead of each
`dfxtp_1`, set `late` for a 0.5 ns error at tt and ff_cold and for 0.3 ns at ss_hot. At tt
the up pulse of a 0.5 ns error already lasts until 1.16 ns after the ref edge (0.4 ns to
its rising edge, the error and the reset overlap), so a sample near 1 ns catches it. At
ss_hot the flip-flop's clock-to-Q and reset path stretch the pulse by about 1.4 times,
while the long-channel delay gates hardly move.
Fix: one more `clkdlybuf4s50_1` and a `dlymetal6s6s_1`, whose delays track the kit logic.
The error at which `late` changes is now 0.79 to 1.04 ns over the three corners.

## Sampling flip-flops shortened the reset pulse

With the `dfxtp_1` D pins and their stubs on `up` and `dn`, the reset pulse at tt fell from
260.6 to 257.2 ps. The extra load slows the rising edge of `up`, which the `inv_2`'s hvt
pull-up drives, more than its falling edge.
Fix: a `dlygate4sd3_1` on `upb` and on `dnb`, whose input stage is the same 0.42 um
inverter as the D stage. The reset pulse is within 0.8 ps of its old value and the skew
within 0.13 ps at every corner.

## Park switch held open through calibration

The park switch was closed by `en` and `park` together, while the logic parks vctrl with the
pump off (`cp_en` low) in every calibration step, so vctrl floated from reset to acquisition.
It was found by reading the logic's sequence against the pump's decode when the model bench
measured the park path with both inputs high. The park switch now follows `park` alone. The pump
bench, the loop bench and the model bench drive `en` high whenever they park, so none of their
figures moved.

## Pump starved for hundreds of ns after enable

The enable and current-setting switches sat in the sources of the L = 4 um mirror devices, and
the buffer's tail and every segment switch were off while the pump was off or parked. Enabling
the pump therefore loaded the mirror gate `ib` with about 20 pF of gate through a 10 uA diode,
which took about 600 ns to recover, and the source, sink and dummy nodes floated while off (the
sink node started at 2.5 V in the loop's settling run). With `pump_first.sp` run outside signoff
at tt (schematic, plate side 16 um, 0.5 ns error), the old pump delivered -0.8, 13.8, 11.1,
2.1 and -0.6 fC in the first five up cycles and -35.7, -3.5, 2.4, -1.1 and -5.3 fC in the
first five dn cycles, where about 100 fC was due. After 14 cycles neither side had settled.
Fix: every mirror source switch, the feed switch and the tail switch are tied on. The current
setting steers segments 1 and 2 at their drains, to `sp` or `sn` when selected and to the dummy
node when not. While run is low the switch latches (`a21oi` on the main side, `nand3` on the
dummy side) hold both main switches off and both dummy switches on, so both currents keep
flowing through the dummy node and no pump node leaves the rails.

## Latch cells with a run input slowed the switch turn-on

The first cut of the fix used `a21oi_2` and `nand3_2` in place of the `nand2_2` latches. The
`a21oi` turns its switch on through two PMOS in series, so the edge that turns a main switch on
came late and slow. The pump bench at tt read +3.89 fC at equal phase and a gain error of 40.6%
(28.25 fC at 0.1 ns against 20 fC).
Fix: `a21oi_4` on both main sides, `nand3_4` on both dummy sides with the cross-coupled input
at the bottom of the stack, and `and2_4` and `inv_4` for `run` and `run_b`, which all four
latches share. Both `nand3` are the same size because the 4x cell on `dn` alone put 13 ps of
up/dn skew on the PFD at ff_cold. The gain error stays above the figures of the `nand2_2`
latches at tt and ff_cold (PFD, charge pump and loop filter, section Start).

## Buffer tail coupled vctrl into the mirror gate

With the pump acquired into the real filter, `ib` fell from 0.720 to about 0.705 V within
60 ns while `vctrl` of the dn copy fell by about 0.2 V, and the sink current fell to 84 to 91 uA
per 100 uA segment. The first dn cycle of `pump_first.sp` read 93 fC and the sixth 80 fC
(tt, schematic, outside signoff). The amplifier's tail (L = 4 um, 400 um wide)
sits in triode, its drain at about 0.23 V at `vctrl` 0.9 V, so its gate-drain capacitance
ties `ib` to `vctrl` through a 10 uA diode.
Fix: the tail is L = 1 um and 170 um wide, the same current with a ninth of the gate area.
`ib` now moves by about 3 mV, and in the pump bench at tt the settled charges of the two
signs are within 1% of each other (93.7 and -92.8 fC, schematic).

## Charge at equal phase followed the dummy node's offset

Over the lock window the charge at equal phase ran from +7.4 fC at vctrl 0.45 V to -9.3 fC at
1.35 V (tt, isel 11, schematic, scratch sweep of the bench's transfer drive). It tracked the
dummy buffer's offset, 25 mV high at 0.45 V and 37 mV low at 1.35 V, times the 250 to 280 fF on
sp and sn: each time a steering pair turned its main switch on, the node moved from the dummy
node's voltage to vctrl's and shared that charge with vctrl. The five-transistor buffer cannot do
better, because its pair leaves saturation at 1.35 V and its tail at 0.45 V.
Fix: a slow transconductor integrates vctrl minus the dummy node onto a 1 pF plate whose other
side is vctrl, and that node drives the buffer's input. The dummy node then sits within 1 mV of
vctrl at 0.45 and 0.9 V and 3 mV below it at 1.35 V, and still follows every fast move of vctrl.

## Reduced-swing switches left the source mirror without headroom

Driving the steering switches between a bias level and the rail, so that they would work as
cascodes and sp and sn would not follow vctrl, made the charge at equal phase nearly flat over
vctrl but left the PMOS mirror with 50 to 100 mV at 1.8 V (the up current fell to 97 uA of 250 uA
at isel 11), and our own reduced-swing drivers turned the main switches on more slowly than the
dummy switches off, so the pairs broke before they made. The trim loop above reached the same
flatness without touching the switches, so this was dropped.

## Trim and servo amplifiers dead at the top of the window

The first trim and servo transconductors had PMOS loads of L = 2 um, whose source-gate voltage
is near 1.1 V at 1 uA, so the pair's drains sat below its sources for inputs above about 1.2 V
and the dummy node stood 86 mV under vctrl at 1.35 V. Fix: lvt PMOS loads (0.40 to 0.52 V) and a
weak-inversion tail bias (nb), so the pairs work from 0.45 to 1.35 V. Output mirrors of L = 1 um
still left the dummy node 11 mV low at 1.35 V through their own output conductance; L = 4 um
(PMOS) and 8 um (NMOS) brought it to 3 mV.

## Bench ran its transfer deck twice

The transfer deck had `.meas` lines as well as a `run` in its control block, and ngspice in batch
mode ran the transient twice (two "Initial Transient Solution" in its log), 117 s of the 235 s
the deck took at tt. The phase runs now hold no `.meas`; each cycle's charge is the mean current
of `aboc_meas mean` over the cycle.

## PFD started with up held high

At the operating point the PFD's flip-flops can come up with Q set, so up stayed high until the
first fb edge at 10 ns. Into the 50 pF plate behind 0.5 kohm that moved vctrl by 35 mV, and it was
still 9 mV off at 50 ns, so the first steps read a wrong charge (2.62 fC at tt where 0.9 V gives
-0.55 fC). The reference and fb edges now start at 4 ns and the plate is 20 pF behind about
0.2 kohm, which recovers in about 4 ns; every step is read over two cycles that must agree.

## Time step moved the charge at equal phase

With a 50 ps largest step the charge at equal phase read +0.71 fC, with 100 ps -2.47 fC, where
5, 10 and 20 ps all gave -0.53 fC (tt, vctrl 0.9 V, isel 10). The phase runs keep 20 ps.

## DC sweeps slowed by the new loops

With the trim and servo loops every point of the static sweeps went through gmin stepping, and
the four sweeps of 53 points took 200 s at tt. The sweeps now step 0.1 V.

## Current servo rang after every park

With 0.2 pF on the replica node the servo crossed over near 10 MHz, above the pole of the source
mirror's gate (about 10 pF of segment gates on the diode, near 1.6 MHz). After leaving park the
up current in `pump_start.sp` swung from 196 to 206 uA over 200 ns while vctrl wandered by 75 mV
(tt, schematic), and the start stage stopped on its 1% settling check.
A 4 pF plate on the replica node moved the crossover near 500 kHz, but to ground it let the
servo run vctrl away (next note), so the plate now goes to vctrl.

## Source current short of headroom at isel 11

Over every setting the static sweep found 3.06% of up/dn mismatch at 1.4 V, ss_hot, isel 11,
where the 20 um source switch and the 16 um segment switch left the source mirror too little
voltage at 280 uA. Fix: 30 um source switches and segment switches 1.5 times wider; the same
sweep gives 1.63%.

## Feedback edge lost after a step from -0.1 to -4 ns

The first phase run stepped from -0.1 ns straight to -4 ns. The fb source then went low for only
60 ps between two cycles, the PFD's fb flip-flop missed that clock, and the pump read a 4 ns up
pulse (+897 fC) where a small dn pulse was due. The fb source now rises 2 ns before its falling
edge, so the PFD's fb input stays high for at least 2 ns whatever the step.

## Steps read before the current setting had settled

A setting change 0.3 ns into a step fell inside the last window of the step before and added
0.5 fC to it, and an equal-phase step right after a setting change still moved by 0.29 fC
between its two read cycles at ss_hot. The setting now changes 1.5 ns into the step's first
cycle, and a step that changes the setting holds one more cycle.

## First-cycle charge compared across two copies

The first version compared the first up cycle of the copy that starts late with the settled up
cycles of the other copy. The two copies settle about 3 fC apart at tt, so the row read 4.9%
for what is a 1.4% difference within either copy. Each copy is now compared with itself.

## Current servo ran vctrl away with both switches on

With the replica node's plate to ground, `pump_start.sp` (up and dn held on into the real filter)
drove vctrl from 0.90 to 0.84 V within 200 ns after acquire, and later to 1.32 V with the up
current 7% over the dn current (tt, schematic, scratch run of the start deck). vctrl is the
servo's other input, and with both switches on the main segments' mismatch moves vctrl through
C2 and the cores' 1.1 pF about 20 times faster than the replica's mismatch moves its own node,
so the servo's correction fed itself. A smaller plate (0.5 pF) with a weaker tail (0.5 uA) still
did, and its 2.5% range left 3.09% of mismatch at ss_hot. Fix: the 4 pF plate goes from the
replica node to vctrl, so the node follows vctrl and the servo integrates only their difference.
The same deck then holds the up and dn currents within 0.05 uA and vctrl within 0.5 mV.

## Charge at equal phase over 1 fC at the window ends

The row for the charge at equal phase (within 1 fC at vctrl 0.45, 0.9 and 1.35 V, every setting
and corner) is still missed. The attempts, each figure the range over the window and settings
unless a point is named:

| attempt | change | tt (fC) | ss_hot (fC) | ff_cold (fC) | run |
|---|---|---|---|---|---|
| 0 | pump as found | +7.4 to -9.3 | | | scratch decks, transfer drive, schematic |
| 1 | trim loop and current servo (trim mirrors L = 4 um, 20 um source switches) | -0.76 to +0.89 | -1.49 to +2.59 | -0.63 to +1.69 | scratch decks, schematic |
| 2 | 30 um source switches, trim mirrors L = 8 and 16 um | -1.80 to +0.47 | -2.23 to +1.65 | | scratch decks, 0.45 and 1.35 V at isel 00 and 11 |
| 3 | servo node on a plate to vctrl, one bench run per setting, PFD started reset | -1.73 to +0.56 | -2.00 to +2.33 | -1.50 to +0.74 | pump bench, schematic |
| 4 | both steering pairs as transmission gates (6 um NMOS from the latch, 30 um PMOS through an inverter, on both sides) | -5.81 at 1.35 V, isel 11 (+0.2 before) | | | scratch deck, equal phase, PFD of reset attempt 4 |
| 5 | lvt NMOS sink switches | -3.05 at 0.9 V, isel 10 (-1.83 before) | | | as 4 |
| 6 | sink switches 4 um | -1.47 (0.9 V, 10), -3.17 (0.45 V, 11), -2.14 (1.35 V, 00) | | | as 4 |
| 7 | source switches 20 um | -0.21 (0.9 V, 10), -0.07 (0.45 V, 11), +0.12 (1.35 V, 00); pump bench -2.37 to +0.43 | pump bench -1.54 to +6.89 | | as 4; pump bench with reset attempt 6 |
| 8 | as 7, the up switch's gate inverter of our own with a 3.9 or 5.2 um PMOS | -1.55 or -2.46 (0.9 V, 10) | +7.0 or -2.6 (0.9 V, 10) | | as 4 |
| 9 | sink switches 12 um (main and dummy), so that the sink pair switches with more overdrive at 1.35 V | -1.00 to +4.54 (-1.77 to +0.72 before) | -1.43 to +7.28 (-2.02 to +2.30) | -0.51 to +2.41 (-1.61 to +0.33) | scratch decks of the pump bench's equal-phase run at commit baceb93, isel 00 and 11 at 0.45, 0.9 and 1.35 V |

Attempt 4 put the same kind of channel charge on both sides at the window ends, so the two no
longer offset each other. Attempt 7 removed most of the offset at tt, but the pump bench with it
missed the first-cycle charge row at tt (5.07%), so the source switches are 30 um again. Attempt 8
showed how the charge at ss_hot depends on the switch drivers: a third more PMOS in one inverter
moved it by 9.6 fC. The up switch turns off through that inverter's PMOS pull-up and the dn switch
turns on through the `a21oi_4`'s two series PMOS, and both slow edges lengthen up against dn, more
so at ss_hot. Drivers whose turn-on and turn-off edges pass the same kinds of device on both sides
are the next step. Attempt 9 tested whether the sink switch's small overdrive near 1.35 V sets
the setting-dependent part there. Doubling its width shifted the charge up by 1.6 to 5.7 fC at
0.45 V and by 0.6 to 1.4 fC at 1.35 V, and the rise from isel 00 to 11 at 1.35 V grew from 1.9 to
4.3 fC to 2.2 to 4.7 fC, so the wider switch adds charge of its own and does not shorten the
pulse-width difference. The block was not changed. The final figures (PFD input stages, kit reset loop, 30 um
switches) are in PFD, charge pump and loop filter, section Results.

## Samples upset by the PFD's starting state

In the first sample run of the bench over the window, five of ten samples read 18 to 26 fC at
equal phase at some point and one stopped unsettled (-4.7 then -7.4 fC), where the nominal run
reads under 2 fC. At the operating point the PFD's flip-flops can come up set; up or dn then stays
on for 4 ns, and that current moves the trim loop's plate and the servo's node, which recover
over hundreds of ns, far longer than a sample's four cycles. Fix: the phase deck starts both
flip-flops reset (`.ic` on their Q nodes). The same samples then read -6.8 to 6.1 fC, and none
stops.

## Static phase error with the loop's own PFD edges

In the model bench the charge at equal phase read with the loop's own edges (`ref` through a kit
`inv_2` and `inv_4`, `fb` through the level shifter) was 2.9 fC at the lock point at tt, where the
pump bench, whose `ref` and `fb` both come through a kit `inv_1`, read about -0.9 fC at the same
vctrl and setting. The level shifter's edge takes 79 ps from 10 to 90% at tt against 34 ps for
`ref`, and the flip-flop's clock-to-Q follows its clock edge: for the same pin time the `fb`
flip-flop answered 11.6 ps later (scratch deck, both drives into one PFD with the pump as load,
vctrl 0.65 V, tt, schematic). That is about 2.3 fC at 200 uA, most of the difference.
Fix: four inverters of our own before each clock pin, the first with a 3 um NMOS and a 0.42 um
PMOS. A scan of the first stage with both drives (scratch, each chain loaded by a flip-flop) gave
9.7 / 13.0 / 6.5 ps of difference at tt / ss_hot / ff_cold with a 0.42 um NMOS, 3.7 / 5.1 / 1.6 ps
with 2 um and 0.8 / 2.0 / -1.0 ps with 3 um; a 4 to 6 um NMOS or an lvt NMOS moved ff_cold
below -2 ps.

## Mismatch sample 4 stopped in its first oscillator run

In the CI run of commit 54bc9de the pump bench's sample 4 at tt stopped in `find_1_32`, the first
run of the oscillator's code search, with "out of range for cosh" on a varactor slice and a time
step too small at 2.51 ns on `xvco.xcore_a.xvp1.p2`, the kit varactor's internal node. Every kick
failed at the same point. Scratch runs of the sample's own deck (schematic, the sample's header)
showed that the start is not the cause: code 19 at 0.9 and 0.35 V failed the same way, so a
search that avoided code 32 would not help. The same deck with `xmu=0.495` added to its
`.options` line ran to its 6 ns stop without an error in 4.6 s of CPU, and a scratch copy of the
tree with that option in the oscillator deck ran the whole bench on the sample's header to its
end (-63.47 dBc, outside signoff). The trapezoidal rule
leaves the stiff internal node of the varactor undamped, and xmu below 0.5 damps it, as in the
bias, rail and peak decks (Bias, rail and peak detector failures, section Trapezoidal ringing).

Fix: the oscillator deck that the pump bench shares with the osc, model and loop benches
(`benches/osc_run.sp`) now runs with `.options method=trap xmu=0.495 noopiter klu`, for every run,
sample and corner, and the loop's transistor run takes the same option. The ten samples at tt then
all ran (`signoff sim signoff/aboc.toml pump --corner tt --samples 10 -j 2`, schematic): sample 4
reads -63.47 dBc at code 18, and the worst of the ten is -55.13 dBc (sample 10).

## Bench CPU over its budget

In the CI run of commit 54bc9de the bench took 594 / 590 / 561 s of CPU at tt / ss_hot / ff_cold
and 98 to 116 s a mismatch sample. The whole CI run of commit 8444381 read 314 / 311 / 350 s and 51 to 74 s a
sample. Timing the decks one by one outside signoff at tt (schematic,
the CI run's decks, a lightly loaded machine) gave about 240 s for the twelve phase runs, 68 s for
the oscillator runs, 58 s for `pump_first.sp`, 35 s each for `pump_dc.sp` and `pump_start.sp` and
22 s for `pump_ac.sp`. Almost every phase-run step sits at the 20 ps largest step, so a run costs
in proportion to its length. The changes kept, each checked against the CI run's figures:

- `pump_ac.sp` took 22 s, 18 s of it in the last 180 us of the 200 us transient. The loads after
  10 and 20 us agree within 3e-5 of each other and of the 200 us reading (cv_all 1.20962,
  1.20963 and 1.20966 pF at tt), and the deck now reads both and takes 4.6 s.
- KLU in the phase and first-cycle decks gave identical charges to 0.01 fC at about a tenth to a
  quarter less CPU (8.7 against 12.7 s on one 38 ns run, 56 against 78 s on `pump_first.sp`, each
  pair side by side). It gave nothing on the DC sweep or the start deck, which keep the default.
- The first step of each phase run held four cycles, one for a PFD that could start set. The PFD
  starts reset since the note Samples upset by the PFD's starting state, and over every CI run the
  second and third cycles agree within 0.03 fC, so the first step holds three.
- Each phase run went on 5.7 ns past its last window and now stops 0.5 ns after it (after the last
  `late` reading at 0.9 V and isel 10).
- `pump_first.sp` ran eight reference cycles. The cycles from the third on agree within 0.1 fC, so
  six keep the 1% check on the last two of each sign.
- `noopiter` in `pump_dc.sp` skips the Newton pass that fails ahead of gmin stepping at every
  point: 29.8 against 35.8 s side by side, currents within 1e-14 A.

Tried and not kept:

- A code search started at the code each corner finds (19/36, 15/29 and 20/41) instead of the
  logic's search from 32. It gave the same code in the nominal runs but 19 in place of 18 in
  samples 2, 7 and 9: the same code settled 1.2 to 4.2 MHz higher on the search from 19 than on
  the search from 32, whose runs start from other presets (sample 9, code 18: 4008.9 against
  4006.1 MHz), far more than the oscillator's 0.5 MHz settling tolerance. The search is the logic's
  again, which gives the CI run's codes and Kvco exactly.
- Starting the PFD with `ref` and `fb` low at the operating point, so that the first edge is a
  clean one. The first cycle still read 0.3 to 0.4 fC away from the settled charge (0.45 V,
  isel 11, ss_hot and ff_cold, scratch), so no cycle was saved.
- A 50 ps largest step with `trtol=1` in the phase deck moved the charge at equal phase by
  -0.21 fC (0.45 V, isel 01, tt, scratch).
- `itl2` of 200 and 1000 in the DC sweep still fell back to gmin stepping at every point and took
  56 and 139 s; `itl2=5` with `noopiter` took 598 s.

## Bench CPU by stage, second pass

The bench prints its CPU by stage. On the shared machine the same deck read up to twice the
CPU from one run to the next (`pump_ac.sp` 6.9 and 13.3 s), so every change was checked by the
timepoints it removes and by runs of the old and the new bench started in the same minute
(`signoff sim signoff/aboc.toml pump --samples 0`, schematic). Kept:

- `pump_dc.sp` holds one copy of the pump and runs twice, up held on over vset 0.2 to 1.4 V and
  dn over 0.4 to 1.6 V, instead of both copies over 0.2 to 1.6 V. Each point is a gmin
  stepping, and on both copies together it took 2.4 times the CPU of one copy per iteration
  (one setting: 7.0 s for 15 points of both copies, 2.3 s for 13 points of one, in the same
  minute). The currents agree within 1e-14 A and the pins still cover 0.4 to 1.4 V, because
  each pin sits less than 0.2 V from vset.
- `pump_start.sp` acquires at 20 ns instead of 100 ns, and each read event is followed by the
  next step after 100 ns instead of 200 ns (park and en low still last 100 ns). The settling
  check compares 50 to 75 ns with 75 to 100 ns after each event, five times the row's 20 ns.
  Read on the old run's record, the shorter windows gave the same settling times within 0.4 ps
  and window means within 0.09%. The run is 720 ns instead of 1300 ns (14458 timepoints instead
  of 26058) and `start_settle_ns` reads 0.8022 instead of 0.8018 ns at tt. KLU gave the same
  currents within 0.1 pA at tt.
- `pump_first.sp` runs five cycles instead of six. The sixth was never read: the check and the
  settled charge use the last two cycles of the first cycle's sign, which are the third and
  fifth either way. The charges are the same to six digits, and the run is 50 instead of 58 ns.
- The late flag's four steps hold one cycle each instead of two. Every edge rewrites the flag's
  sampling flip-flops, and the first cycle of each step already read the same level as the
  second (1.8 V and under 10 nV at tt). The nominal phase run is 19 cycles instead of 23.
- The phase runs' operating point goes straight to gmin stepping (`noopiter`), as the DC
  sweep's does: 372 instead of 473 iterations, the same charges.
- The oscillator runs keep only the vectors their records hold (`OSC_SAVE_WRITTEN=1`), as in
  the oscillator bench: the same iterations, 2 to 7% less CPU side by side.

CPU by stage in the same-minute runs (s, before / after), and the work at tt:

| stage | tt | ss_hot | ff_cold | work at tt, before / after |
|---|---|---|---|---|
| static | 39.7 / 21.8 | 20.2 / 12.0 | 49.1 / 30.1 | 60 points of two copies / 104 of one |
| loads | 7.7 / 9.3 | 6.1 / 6.0 | 13.0 / 8.4 | same deck |
| oscillator | 61.9 / 62.5 | 73.6 / 71.1 | 89.3 / 85.5 | same runs |
| phase | 223.3 / 213.5 | 228.7 / 217.3 | 240.3 / 234.9 | 39530 / 37834 timepoints |
| start | 40.6 / 22.9 | 42.9 / 23.9 | 49.6 / 23.2 | 26058 / 14458 timepoints |
| first | 52.4 / 44.4 | 47.1 / 50.6 | 70.4 / 61.1 | 3152 / 2716 timepoints |
| whole bench | 425.6 / 374.5 | 418.6 / 380.9 | 511.7 / 443.3 | |

Every figure is the same at every corner but `start_settle_ns`: 0.8018 to 0.8022 ns at tt,
1.074 to 1.079 ns at ss_hot (the event from isel 11 to 01, whose final current now comes from
75 to 100 ns after it and reads 0.15% higher) and 0.6598 to 0.661 ns at ff_cold. Mismatch
samples 1 and 2 at tt read the same spur (-62.96 and -57.91 dBc) in 81.6 / 80.8 and 69.6 /
68.9 s, of which 34 to 46 s is the oscillator's code search and 23 s the three phase runs.
The bench stays at 375 to 445 s a corner and 70 to 80 s a sample, well above the 200 and 40 s
aimed at: the phase runs hold their cycles and their 20 ps step for the reasons below and in
the next section, and the oscillator runs are the oscillator bench's own.

Tried and not kept:

- Steps set by the truncation error instead of a 20 ps cap (largest step 200 or 500 ps, with
  `trtol` 1 or 2, `chgtol` 1e-15 or 1e-16, `reltol` 1e-4, or Gear): from 745 to 12746
  timepoints for the 1309 of the 0.9 V, isel 01 run, and charges 0.05 to 1.1 fC away from the
  5 ps reference of the next section. At 0.45 V and isel 11, `trtol=2` read +0.445 fC at equal
  phase where 5 ps reads -0.686 fC.
- A dummy node driven by a 10 GHz sine during the 2.7 ns around each edge, so that the
  truncation error holds steps near 14 ps there and lets them grow elsewhere (0.45 V, isel 11):
  2971 timepoints and 12787 iterations instead of 3850 and 15414, but 0.09 to 0.43 fC from the
  5 ps charges.
- `bypass=1` read 189 fC for a cycle of -1.20 fC. `abstol=1e-10` and `vntol=1e-5` left the
  iterations the same.
- Reading the first cycle after each error change instead of holding it unread. At 0.9 and
  1.35 V it lies within 0.08 fC of the next, but at 0.45 V 0.11 to 0.47 fC (isel 11, -0.1 ns:
  -27.17 against -27.65 fC at tt), close to the 2% tolerance, so a slower corner would stop.
- The DC sweep over 0.4 to 1.4 V only. The currents at the swept points are the same, but each
  pin sits 0.1 V (0.14 V at isel 11) above or below the swept point through its resistor, so
  0.4 and 1.4 V at the pins need the sweep's ends. `gminsteps=0` (source stepping) took 97
  against 12 s for one setting, and `gminfactor=100` the same iterations.
- `pump_start.sp` with a largest step of 0.5 or 2 ns instead of 50 ps: 2765 or 844 timepoints
  and window means within 1e-6, but the settling time after en rose alone read 1.30 instead of
  0.71 ns, because the band is read on the timepoints.
- `pump_ac.sp` read at 5 and 10 us instead of 10 and 20 us: the loads at tt agreed within 3e-5,
  but in mismatch sample 2 at tt the pump's own load moved 0.12% between 5 and 10 us and the
  bench stopped. 2 and 4 us differed by 0.54% at tt.

## Phase runs not converged in the time step

The note Time step moved the charge at equal phase found 5, 10 and 20 ps alike on an earlier
pump. On the present blocks the bench's 20 ps largest step reads 0.2 to 0.33 fC above the
converged charge at equal phase (scratch copies of the CI run's phase decks, tt, schematic,
second read cycle):

| largest step | 0.9 V, isel 01 (fC) | 0.9 V, isel 10 (fC) | 0.45 V, isel 11, at 0 / +0.1 / -0.1 ns (fC) | timepoints, 0.9 V isel 01 run |
|---|---|---|---|---|
| 2.5 ps | -1.403 | | | 9986 |
| 5 ps | -1.401 | -1.453 | -0.686 / 27.004 / -27.527 | 5027 |
| 10 ps | -1.394 | | | 2548 |
| 20 ps (the bench) | -1.202 | -1.156 | -0.356 / 27.113 / -27.587 | 1309 |
| 40 ps | -1.636 | | | 691 |
| 80 ps | -1.784 | | | 431 |

The difference builds up in the 1.5 ns of each pulse (-6.86, -7.25 and -8.54 fC over 20.5 to
21 ns at 10, 20 and 40 ps), where a 20 ps step does not follow the switches' edges, and the
quiet rest of the cycle contributes under 0.06 fC. So `q_zero_fc`, `pfd_gain_err_pct` and the
spur's charge term are good to about 0.3 fC, coarser than the 0.01 fC they are printed to, and
the charge at equal phase is probably 0.2 to 0.3 fC lower than the Results give. A 10 ps step
reads within 0.01 fC of 5 ps but takes 1.7 times the iterations (8855 against 5210), which would
add about 150 s a corner. The bench keeps 20 ps, so that its figures stay those of the CI runs.
