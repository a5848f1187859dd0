# Loop bench

The `loop` bench (`benches/loop.sh`) closes the loop at one corner. It presets the bank code,
the amplitude trim and vctrl from short oscillator runs, runs the settling run from a 1 ns phase
error, and then runs the whole loop on transistors for ten reference cycles from a state near
lock. Both runs use trap at 50 steps a cycle of the oscillator for the transistor parts.

## Why two runs

One time step of the whole transistor loop takes about 30 ms at tt, because the deck holds
616 transistors (kit flip-flops and control cells included), about 250 kit resistors and the
kit varactor's behavioural model. Settling from 1 ns takes about 1.5 µs, so a 2.2 µs run at 5 ps steps would need
over three hours a corner. The specification allows two runs in its place when the whole run
takes over 30 minutes:

- The settling run keeps the bias, the clock rail, the PFD, the pump, the filter and the fb
  level shifter on transistors, and stands in a behavioural oscillator and divide-by-32
  (`benches/standin/vco_div.spice`, never part of the product netlist). Its free-running
  frequency and gain are fitted at the corner from two runs of the transistor oscillator at
  the preset code, and its vctrl load is the capacitance that the running oscillator shows to
  a 50 mV step. It gives `lock_pp_ps` and `start_error_ps`.
- The transistor run is the whole loop of `top/aboc.spice` on transistors, released with fb
  30 ps ahead of ref, and run for 11.5 reference cycles. It gives `count_err` over the last ten
  cycles, `transistor_pp_ps`, `correction_ok` (vctrl falls while fb leads, because Kvco is
  positive) and `power_mw`, the mean supply power over the last ten cycles with the output
  buffer driving 300 fF behind an estimated 150 µm of met3.

`make loop-whole` runs the settling run itself on transistors at tt; it has not been run.

## Start-up and alignment

- The bank code is searched at vctrl = VDD/2 with a middle trim, the trim is searched at that
  code against 0.74·VDD, and the code is searched again at the trim, as the logic will do.
  vctrl for 4.0 GHz comes from runs at 0.7 and 1.1 V.
- vctrl is held by a kit transmission gate from a bench source until the release, so the
  oscillator and dividers can start while the filter stays at the preset.
- The reference is low until its first edge. Every fb edge before it leaves the PFD with dn
  set, and the first ref edge clears it, so the PFD pairs each later fb edge with the ref edge
  that follows it. A pre-run, identical up to that first edge, gives the fb edge times, and the
  reference delay is set so that the first ref edge comes 1 ns (or 30 ps) after an fb edge
  past 24 ns. The pump is enabled just after that edge and the gate opens two cycles later.
- In the transistor run the whole loop sits a few MHz away from the oscillator bench at the
  same vctrl, so vctrl is preset again from the pre-run's own frequency and the pre-run is
  repeated before the alignment.
- The operating point of the whole loop fails Newton, gmin and source stepping. It comes from
  ngspice's transient start-up (`optran`) instead, whose step and length have to be tried in
  turn because each fails at some corner. The chosen setting is logged.

The whole-loop pre-runs come before the settling run, so a corner where the transistor loop has
no operating point (ss_hot and ff_cold today) stops after about five minutes instead of after the
settling run's eight. The stand-in of the settling run keeps the preset it was fitted at, and the
transistor run keeps its own, preset again from the pre-run's frequency.

## Wall time

The bench prints its progress with the elapsed time on stderr. In the CI run that landed the first loop, with
the other benches sharing the eight cores, the tt run took 44 minutes: 4.6 minutes of preset,
10 minutes of settling run, 12 minutes of transistor pre-runs and 17 minutes of transistor run.

| corner | preset (s) | settling run done (s) | transistor run |
|---|---|---|---|
| tt | 276 | 888 | done after 2659 s |
| ss_hot | 273 | 858 | no operating point after vctrl was preset again (1281 s) |
| ff_cold | 254 | 833 | the only start-up that converged left the oscillator at 4.198 GHz, which preset vctrl to -0.71 V, and the alignment found no fb edge (1595 s) |

The transistor run at ss_hot and ff_cold is open in `signoff/pending`. A start from a converged
operating point of the oscillator and of the loop core (as `.nodeset` values) is the next thing
to try.
