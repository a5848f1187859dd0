# ABOC

ABOC is a 4.0 GHz integer-N charge-pump PLL in SKY130. It clocks a time-interleaved 10-bit
data converter on a mixed-signal SoC, runs from 1.8 V ±5% over −40 to 125 °C, takes a 125 MHz
reference, divides its oscillator by 32 and delivers a 1.0 GHz CMOS sampling clock into 300 fF.
The oscillator is a dual-core, in-phase coupled LC VCO: two complementary cross-coupled cores
share a four-port coupled coil and are tied by transmission-gate mode switches. When the
dual-core calibration fails, one core runs alone with the other core's tank shorted, and that
fallback is a full product mode.

Every analog block is a hand-written SPICE subcircuit on the kit's devices in `blocks/`, sized
from the gm/ID and delay tables in `doc/tables/`.

## Block diagram

```
 ref 125M ─► PFD ─ up/dn ─► pump + park ─┬─ vctrl ─► core A ══╗ coupled coil (pi model)
                                          │                    ║ mode switches, tank short
 fb 125M ──►                             filter     core B ══╝ 6-bit MIM bank + varactor each
   ▲                                                  │
   │ level_up                          peak detector ◄┤ core A tank
   │                                                  ▼
   │        CML ÷2 ─2G─► CML-to-CMOS ─► TSPC ÷2 ─1G─► outbuf (to VDD swing) ─► CLK1G, 300 fF
   │                                        │
   └─ 125M ◄─ TSPC ÷2 ◄─ 250M ◄─ TSPC ÷2 ◄─ 500M ◄─┘
                 └─► TSPC ÷2 ─► level_up ─► TAP 62.5M (to the logic)

 beta-multiplier bias to every block; reg_clk makes vddclk for the CML divider, the converter,
 the TSPC stages and the buffer ahead of its level shift
```

| block | file | function |
|---|---|---|
| `bias_beta` | `blocks/bias_beta.spice` | weak-inversion beta multiplier, Icp·R tracks absolute temperature only |
| `reg_clk` | `blocks/reg_clk.spice` | regulated `vddclk` rail with a filter bypass (`settle`) for start-up |
| `pfd` | `blocks/pfd.spice` | three-state PFD of two kit reset flip-flops behind input stages of our own, `late` flag from kit delay cells and samplers |
| `cp` | `blocks/cp.spice` | current-steering pump, four current settings, up/dn current servo and dummy-node trim loop, park switch to mid-rail |
| `lpf` | `blocks/lpf.spice` | second-order passive filter |
| `vco_core` | `blocks/vco_core.spice` | complementary core, replica-servoed PMOS tail DAC, staggered MIM-coupled varactor slices on a diode-stack reference |
| `bank6` | `blocks/bank6.spice` | 6-bit binary MIM bank with differential switches |
| `mode_sw` | `blocks/mode_sw.spice` | transmission gates between the cores, tank short for the fallback |
| `coil` | `blocks/coil.spice` | pi model of the coupled coil, Q = 10 at 4 GHz (not a kit device) |
| `peak_det` | `blocks/peak_det.spice` | rectifier, replica and comparator, trip from a VDD divider |
| `div_cml2` | `blocks/div_cml2.spice` | CML divide-by-2, loads on `vddclk` |
| `cml2cmos` | `blocks/cml2cmos.spice` | CML-to-CMOS converter |
| `tspc_div2` | `blocks/tspc_div2.spice` | TSPC divide-by-2, five instances |
| `level_up` | `blocks/level_up.spice` | level shifter from `vddclk` to `vdd` for fb and TAP |
| `outbuf` | `blocks/outbuf.spice` | tapered buffer on `vddclk`, level shift, final driver alone on `vdd` |

The levels above the leaves are in `top/` (`vco`, `clkpath`, `loop_core`, `aboc`) and are
included by the benches, never listed as cells. The coil model is a leaf file and is listed as a
cell like the others.

The calibration logic is synthesisable SystemVerilog for sky130_fd_sc_hd in `rtl/` (top
`aboc_logic`, design note `doc/logic.md`). It runs at 62.5 MHz from the reference divided by two
and holds the start-up sequencer, the TAP counter in TAP's own clock domain, the amplitude trim,
the bank search with its fine step, mode control with the single-core fallback, lock and
loss-of-lock detection and the register block.

The loop model (`model/loop/`, `doc/notes/loop_model.md`) is an event-driven C++ simulator around
the Verilated logic. It reads one table a corner, which the `model` bench measures from the
blocks' schematics at that corner, and gives the bandwidth, phase margin, supply-tone and lock
rows.

## Results

Every figure is from the whole CI run of 2026-12-25 on commit c1d3891 (`.ci/run` on a clean
clone, `signoff run` at the corner named). Circuit figures are from schematic runs, with
estimated wire loads and junction areas; nothing is drawn or extracted yet. Rows marked model
come from the loop model around the Verilated logic, on the table that the `model` bench measured
from the schematics at that corner. Random jitter is not estimated yet (the model's noise stage
comes later). The datasheet (`doc/datasheet.md`) has the fuller tables and both oscillator modes
side by side.

| figure | tt | ss_hot | ff_cold | limit | run |
|---|---|---|---|---|---|
| lock, peak-to-peak phase error over the last 10 reference cycles (ps) | 0.460 | 0.398 | 0.046 | 10 | loop bench, settling run, 2.2 µs after a 1 ns step |
| oscillator cycles over 10 reference cycles, minus 320; worst single cycle | 0; 0 | 0; 0 | 0; 0 | 0 | loop bench, transistor run started ahead of lock |
| correction sign (pump charge over the first two cycles, fC) | right (-6.5) | right (-3.0) | right (-11.9) | right | loop bench, transistor run |
| model against the settling run, rms error over rms error (%) | 9.1 | 9.5 | 15.0 | 20 | loop bench, model from its own table |
| supply power, dual-core, in lock (mW) | 23.0 | 20.4 | 26.9 | 45 (tt) | loop bench, transistor run |
| open-loop unity-gain frequency, dual-core / fallback (MHz) | 2.08 / 1.92 | 2.47 / 2.33 | 1.66 / 1.49 | 1 to 3 | model, nearest bound over the Kvco window |
| phase margin, dual-core / fallback (°) | 61.5 / 62.2 | 60.1 / 61.0 | 60.2 / 60.1 | 50 | model, least over the Kvco window |
| 10 mV supply tone, worst peak-to-peak, dual-core / fallback (ps) | 35.2 / 37.6 | 24.1 / 55.3 | 55.0 / 56.3 | 10 | model, twelve tones 100 kHz to 50 MHz with pushing per tone, missed |
| cold lock, dual-core (µs) | 43.0 | 42.8 | 51.3 | 100 | model, whole sequence |
| relock into single-core / back into dual-core (µs) | 51.0 / 40.9 | 54.8 / 41.4 | 50.9 / 49.1 | 100 | model, new bank search each |
| dual-core band around 4.0 GHz (GHz) | 3.8871 to 4.1089 | 3.8907 to 4.1007 | 3.8960 to 4.1055 | 3.9 to 4.1 | osc bench, 200 steps a cycle |
| fallback band (GHz) | 3.8942 to 4.1210 | 3.8855 to 4.1141 | 3.8957 to 4.1177 | 3.9 to 4.1 | osc bench |
| largest oscillator device voltage, dual-core / fallback (V) | 1.823 / 1.855 | 1.732 / 1.779 | 1.920 / 1.927 | 1.95 | osc bench, every terminal pair of every MOSFET and varactor, final trim plus one at park and final trim at both ends of vctrl, 200 steps a cycle |
| oscillator supply pushing, worst tone, dual-core / fallback (MHz/V) | -128 / -130 | -188 / -222 | -132 / -97 | 5 (plan) | osc bench, sum of the supply paths, missed |
| reference spur, dual-core / fallback (dBc) | -65.1 / -65.4 | -58.7 / -59.0 | -68.2 / -68.2 | -42 | pump bench, worst over vctrl 0.45, 0.9, 1.35 V and the four settings |
| reference spur, ten mismatch samples at tt, dual-core (dBc) | -55.1 to -66.8 | | | -42 | pump bench on the spur's own decks, every sample |
| pump charge at equal phase, lowest to highest (fC) | -1.77 to 0.72 | -2.02 to 2.30 | -1.61 to 0.33 | ±1 (own row) | pump bench, same window, missed at every corner, worst at 1.35 V |
| PFD reset pulse (ps) | 254.9 | 362.2 | 187.5 | 150 to 250 | pump bench, missed at tt and ss_hot |
| pump current within 5% after acquire, park exit, isel change, enable (ns) | 0.80 | 1.08 | 0.66 | 20 | pump bench, start stage, real filter and vctrl load |
| first cycle's charge after acquire against the settled cycle (%) | 3.0 | 3.7 | 2.6 | 5 | pump bench, start stage, error alternating in sign |
| `vddclk` rejection at the worse load, 100 kHz to 50 MHz (dB) | 24.5 | 22.1 | 26.1 | 20 | rail bench, idle clock path and its current at 4.6 GHz |
| `vddclk` settling after power-up (µs) | 1.78 | 1.97 | 1.57 | 2 | rail bench, the worse of the two loads |
| logic bench failures; unknown outputs after reset | 0; 0 | | | 0; 0 | logic bench around the model; Icarus reset test |

The loop is run in the specification's two-run form, because one step of the whole transistor
loop takes about 30 ms and a 2.2 µs settling run at 50 steps a cycle takes about an hour and a
half a corner. The `loop` bench is the model bench's script run as `benches/model.sh loop`. It
characterises the dual-core tuning at its preset code, the pump, the PFD and the loads, and
runs the model's phase step from that table. The settling run keeps the PFD, pump, filter,
bias, clock rail and fb level shifter on transistors and stands in a phase-domain oscillator and
divide-by-32 (`benches/standin/vco_div.spice`) that emits the fb edge with no 4 GHz cycles to
resolve, with the tuning slope at the preset as its Kvco, at 4.0 GHz at the pre-runs' vctrl; it runs beside the transistor
run. The transistor run is
the whole loop on transistors, started from block operating points within 1 MHz of 4.0 GHz and
20 ps ahead of the model's lock position, for ten reference cycles after its release; the bench
prints the settling run's and the whole loop's lock positions and checks that the start lies
beyond their difference. It gives the count per cycle and over ten, the sign of the correction and the power, with the
output buffer driving 300 fF behind an estimated 150 µm of met3. `model_err_pct` compares the
model with the settling run over its 274 reference edges (`doc/notes/loop.md`).

## Sign-off

The project needs `signoff`, the sign-off tool installed on its machines, which runs the benches
at the corners and holds every figure to the specification's limits. Its last line is the verdict:
only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending` with its reason. The configuration is `signoff/aboc.toml`, which includes
`signoff/aboc.limits.toml`, an unchanged copy of the locked limits.

## Commands

| command | what it does |
|---|---|
| `make loop` | the main job: the transistor loop at the typical corner, printing its figures |
| `make test` | builds everything, runs the measurement tests, the trap-step test, the model's tests, the logic's lint, synthesis and reset test, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |
| `make model` | the loop model, `build/bin/aboc_model TABLE`, around the Verilated logic |
| `make test-model` | the model's own tests (filter, phase, loop gain, tone, lock instant, table reader) |
| `make model-speed` | prints how long 100 µs of cold start takes in the model (a benchmark, not a test) |
| `make logic-bench` | the self-checking logic bench around the model; `tb/run_logic.sh` runs it with the reset test |
| `make rtl-lint`, `make rtl-synth`, `make test-reset` | Verilator lint, Yosys synthesis to sky130_fd_sc_hd (no latch, every cell mapped), the Icarus reset test |
| `make loop-whole` | the settling run itself on transistors at the typical corner (about an hour and a half; `benches/loop_whole.toml` triples the time-outs) |
| `make tables` | the gm/ID and delay tables |
| `make plots` | the tuning and lock plots in `doc/plots/`, from the run folders of `make loop` and the osc bench at tt (needs matplotlib) |

`.ci/run` installs what the project uses and calls `make test`. The whole run on commit c1d3891
(2026-12-25) was made on a clean clone with an empty HOME on an 8-core machine, with the faults check of
the run before it still running beside its first 16 minutes. It ended in `SIGNOFF OPEN`: every failing item is in `signoff/pending`, and the three
planted faults were caught. It took 113.6 minutes of wall time and 700 core-minutes of CPU
(41481 s user, 530 s system): 88.5 minutes for the spec check and 23.1 for the faults
check. The sign-off runs the benches eight at a time in the order their figures first appear in
the specification's rows (osc, model, pump with its samples, loop, then the short benches), and
the filter fault's reruns of the model bench two at a time, so the osc and model benches run
their independent parts side by side (Loop model failures, section CI past its 120 minutes).
CPU time a bench, as each bench prints it (`doc/cpu_table.sh` writes these tables from the
run's logs):

| bench | tt | ss_hot | ff_cold | mismatch samples at tt |
|---|---|---|---|---|
| `bias` | 3 | 4 | 3 | |
| `clkpath` | 497 | 603 | 647 | |
| `logic` | 7 | | | |
| `loop` | 2890 | 2805 | 3217 | |
| `model` | 2041 | 2281 | 2305 | |
| `osc` | 3808 | 4568 | 3477 | |
| `peak` | 191 | 183 | 179 | |
| `pump` | 1136 | 1051 | 1349 | 10 samples, 255 to 296 each, 2755 in all |
| `rail` | 88 | 148 | 107 | |

All benches: 36343 s (605.7 core-minutes).

| largest stages, summed over corners and samples | CPU (s) |
|---|---|
| `loop`, settling run | 3620 |
| `osc`, range | 3550 |
| `osc`, detector | 3069 |
| `loop`, transistor run | 2809 |
| `pump`, phase | 2649 |

The run is far above the 150 core-minutes it is held to until the layout, coupling, noise and
flow benches come, and close to CI's 120 minutes (open in `signoff/pending`).

## Tools

ngspice 45, the SKY130 kit under `$PDK_ROOT`, `signoff`, g++, GNU make, Verilator, Icarus
Verilog and Yosys (with read_slang). The measurement tool `build/bin/aboc_meas` is built from
`model/meas/` by `make meas`.
