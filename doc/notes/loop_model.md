# Loop model

The loop model (`model/loop/`, built as `build/bin/aboc_model` by `make model`) simulates ABOC
event by event around the Verilated logic. It reads one table a corner, written by the model
bench, and prints the loop's figures: bandwidth and phase margin in both modes, supply-tone
jitter, cold lock and relock times, and the phase-step trajectory that the loop bench compares
with the transistor settling run.

Between two events every analog state is advanced by a closed-form solution, so there is no time
step. The logic is the RTL itself (`rtl/*.sv`, top `aboc_logic`), verilated into
`build/verilated/` and evaluated at every reference and TAP edge.

## What it reads

The table has the format of the model table interface: `key value ...` lines in SI units, `#`
comments. The reader stops with the file, line and key on an unknown, duplicate or missing key,
a wrong count, a value that does not parse (SPICE suffixes, `inf`, `nan` and hex included), a
non-ascending `MODE_vctrl_v`, `MODE_trim` or `tone_hz`, and a value out of its range (a code
outside 0 to 63, a non-positive resistor, `pump_vmax_v` under `pump_vmin_v`, and so on).

| keys | used for |
|---|---|
| `ref_hz`, `ratio` | reference edges, fb and TAP division, the output at the oscillator over 4 |
| `MODE_ref_code`, `MODE_vctrl_v`, `MODE_freq_hz`, `MODE_bit_inv2` | f(code, mode, vctrl) |
| `MODE_trim`, `MODE_amp_v`, `amp_trip_v` | `amp_hi` |
| `MODE_amp_exponent` (optional, 2 when left out) | the swing at another code than the reference |
| `icp_up_a`, `icp_dn_a`, `pump_vmin_v`, `pump_vmax_v` | pump currents and compliance |
| `pfd_reset_s`, `late_s` | PFD reset and the late flag |
| `pump_q_zero_c` (optional, 0 when left out) | the pump's net charge a cycle at equal phase beyond the current mismatch over the reset, added on vctrl at each PFD reset |
| `filter_r_ohm`, `filter_c1_f`, `filter_c2_f`, `cvctrl_f`, `park_v`, `park_r_ohm` | filter and park |
| `div_max_hz`, `rail_settle_s`, `rail_slow_settle_s` | missed divider edges and TAP validity |
| `tone_hz`, `rail_gain`, `MODE_push_hz_v`, the four delay keys | supply tone |
| `corner`, `vdd`, `temp_c`, `step_s` | read and checked, not used by the loop (`step_s` records the transient step behind the table, DR-10) |

A table for the phase step alone (`aboc_model --step TABLE --code N --trim N --isel N --step-s S
--run-s S --trajectory FILE`, written by the loop bench) holds `corner`, `vdd`, `temp_c`,
`ref_hz`, `ratio`, `step_s`, the dual-core `ref_code`, `vctrl_v` and `freq_hz`, the pump, PFD,
filter and `park_v` keys. Any other key it gives is read and checked as in a whole table. It runs
dual-core at its `ref_code` only, and without `div_max_hz` the divider has no limit.

## Events

| event | when | what it does |
|---|---|---|
| ref rising | every 8 ns, plus any reference delay | sets up, clocks the logic, samples vctrl for the trace |
| ref falling | half a period later | clocks the logic (it divides ref_clk itself) |
| fb rising | oscillator phase at each multiple of `ratio`, plus the fb latency | sets dn |
| TAP toggle | the same multiples of `ratio` | clocks the logic's TAP counter |
| output edge | oscillator phase at each multiple of 4, in tone runs only | recorded for the TIE |
| PFD reset | `pfd_reset_s` after up and dn are both set | clears up and dn |
| late samples | `late_s` after each ref and each fb rising edge | takes up (at ref) or dn (at fb) into one of the two late flops |
| compliance | vctrl reaching `pump_vmin_v` or `pump_vmax_v` with that source on | changes the pump's drive |
| scenario | register access, reset pulse, frequency step or drift, supply tone, reference delay | as named |

Events at one instant are taken in the order they were scheduled. An interval ends at every
oscillator edge, because the edge may schedule an fb event before the next queued one.

The PFD sets up at a ref rising edge and dn at an fb rising edge. When both are set, both clear
`pfd_reset_s` later, and an edge that arrives during the reset is lost. `late` is the OR of two
flops, one taking up at `late_s` after each ref edge and one taking dn at `late_s` after each fb
edge.

## Filter and pump

vctrl carries Cp = C2 + cvctrl and reaches C1 through R. The pump drives

    I = Iup(isel) * up - Idn(isel) * dn

into vctrl, with the currents taken from the table at the isel the logic drives. It gives nothing
while `cp_en` is low or `park` is high. With `park` high, vctrl is pulled to `park_v` through
`park_r_ohm`.

With the pump driving a constant I, the charge Q = Cp v + C1 v1 and the difference d = v − v1
follow

    Q(t) = Q0 + I t
    d(t) = d∞ + (d0 − d∞) exp(−t/τ),   d∞ = I R C1 / (C1 + Cp),   τ = R Cs,   Cs = C1 Cp / (C1 + Cp)
    v = (Q + C1 d) / (C1 + Cp),   v1 = (Q − Cp d) / (C1 + Cp)

While parked, x = (v, v1) − park_v follows x' = A x, and exp(A t) is taken by Sylvester's formula
from the two eigenvalues of A. Every vctrl path is therefore c0 + c1 t + c2 exp(λa t) + c3 exp(λb t)
with at most one stationary point, which the model finds in closed form. Crossings of a level
are found by bisection on the monotone pieces on either side of it.

The up source stops above `pump_vmax_v` and the dn sink below `pump_vmin_v`. When vctrl reaches a
limit with the source on, and the source would push it over while vctrl would fall back without
it, vctrl is held at the limit and C1 charges towards it through R. The hold ends at the next
event. So vctrl never passes the compliance, as the table format requires.

## Oscillator

The frequency at a code comes from the table's inverse-square bank model:

    f(code, v)^-2 = f(ref_code, v)^-2 + Σi (bi(code) − bi(ref_code)) · bit_inv2[i]

f(ref_code, v) is linear between the table's vctrl points and extrapolated from the end
segments. Kvco at a code is (f / f_ref)^3 times the slope of that segment. To this the model adds
the supply pushing `MODE_push_hz_v` times the supply deviation, every frequency step and every
drift (a slow temperature ramp given in Hz/s). The phase of those terms is integrated in closed
form.

The tank's phase over an interval is the integral of f(code, v(t)) along the exact vctrl path, by
five-point Gauss-Legendre on pieces that end at each crossing of an interior table point (where
Kvco steps) and are no longer than half the fastest time constant. Edge times are found by Newton
on the phase to 1e-10 cycles, bracketed so a step that leaves the bracket falls back to bisection.
Against closed forms and a fine Simpson integral the phase is within 1e-9 cycles (0.25 fs at
4 GHz) over intervals up to 40 ns, which is ten times the longest interval the reference allows.

The differential amplitude is the table's amplitude at the trim code, read at the reference code,
times (f / f_ref)^p at another code, with p from `MODE_amp_exponent`. The tail current sets the
swing across R_p. The coil's R_p alone would grow as f^2, because its series loss is fixed, but
the bank's and the varactors' losses slow it, and the model bench reads p between code 32 and
the reference code (0.9 at ss_hot in dual-core mode). A table without the key keeps p = 2.
`amp_hi` is the amplitude above `amp_trip_v`, without delay (the logic synchronises it).

## Dividers and TAP

- fb and TAP edges fall at each multiple of `ratio` of the oscillator phase. TAP toggles on each of
  them, so it runs at the oscillator over 2·ratio.
- While the oscillator runs above `div_max_hz` the chain misses the edge, so neither fb nor TAP
  moves (R2-3).
- `vddclk` settles `rail_settle_s` after `bias_en` rises if `settle` stays high that long, and
  `rail_slow_settle_s` after it otherwise (R2-1). Until then the TAP stage misses every other edge
  on the low rail, so TAP runs at half its rate and a window reads half its count.
- The fixed delay of the fb path is left out. The model schedules each fb edge 100 ps after its
  crossing, so that a delay change with the supply can move it either way without an event in the
  past. The 100 ps moves the lock point of the oscillator's phase and adds 0.07° of phase lag at
  1.9 MHz to the event runs (the bandwidth and margin formulas leave it out). A delay change of
  100 ps or more stops the run.

## Supply tone

A tone is vdd + A sin(2π f t) from its start. At that tone frequency:

- the oscillator moves by `MODE_push_hz_v` · A sin(2π f t);
- each fb edge moves by (`fb_delay_vddclk_s_v` · `rail_gain`(f) + `fb_delay_vdd_s_v`) · dv;
- each output edge (oscillator over 4) moves by (`out_delay_vddclk_s_v` · `rail_gain`(f) +
  `out_delay_vdd_s_v`) · dv.

dv is the supply deviation at the crossing. Between the table's tone frequencies pushing and rail
gain are interpolated linearly in log frequency. The table gives a signed gain for each path and
no phase, so every path is taken in phase with the tone. Pump currents and the PFD do not move with
the supply.

## Logic

`make model` verilates `rtl/*.sv` with `model/loop/aboc_logic.vlt`, which makes the top's `step`,
`count_enable`, `window_done` and `window_count` readable without touching the RTL. The adapter
`LogicPort` maps the ports to two plain structs. The model sets `amp_hi` and `late` before every
evaluation and applies every output change at once.

The register port follows the logic clock. A write's address, data and `reg_we` are set just after
a rising edge of `clk_logic` and taken at the next one. A read sets the address the same way and
takes `reg_rdata` one edge later, because it is registered. Accesses are served one at a time in
the order they were scheduled.

Verilator's runtime and the code it writes do not build clean under `-Wextra`, so they are compiled
without warnings. Our own sources use the project's full set. Verilator erases a model's scopes
through the thread's current context, so `LogicPort` selects its own context before its model is
destroyed. Without that, two models alive at once hung when the older one was destroyed last.

## Figures

The sequence runs use the logic. The bandwidth, tone and step use the calibrated controls the
sequence found in each mode, held, with the pump on. Those runs start at the vctrl where the code
runs at ratio · ref_hz with fb on the reference, and settle for 20 µs before anything is applied.

| figure | how it is formed |
|---|---|
| `cold_lock_us` | reset held for 80 ns, then 300 µs; the lock instant from reset release |
| `relock_single_us` | from the locked dual-core loop, a write of CTRL = 0x02, then 300 µs; the lock instant from the write |
| `relock_dual_us` | from the locked single-core loop, a write of CTRL = 0x01, then 300 µs |
| `dual_bw_mhz`, `single_bw_mhz` | the bandwidth nearest a bound over both ends of the Kvco window |
| `dual_pm_deg`, `single_pm_deg` | the least phase margin over both ends |
| `dual_tone_pp_ps`, `single_tone_pp_ps` | the worst peak-to-peak TIE over the table's tones, 10 mV each |
| `step_overshoot_pct`, `step_zero_cross_us` | the phase step, dual-core |
| `cpu_s` | CPU time of the whole executable |

Informative figures are the calibrated `MODE_code`, `MODE_trim` and `MODE_isel`, the bank LSB
(`MODE_lsb_mhz`), the window's vctrl ends (`MODE_window_vlow_v`, `MODE_window_vhigh_v`), Kvco at
them (`MODE_kvco_vlow_mhz_v`, `MODE_kvco_vhigh_mhz_v`) and the worst tone (`MODE_tone_worst_mhz`).

A figure that cannot be formed (no locked calibration in a mode, a tone response that never
becomes periodic, a bad table) is reported on stderr and the executable exits non-zero after
printing the rest.

### Lock instant

The phase error at each ref rising edge k is e_k = (nearest fb rising edge) − (ref edge), and it is
unpaired when no fb edge lies within half a reference period. The errors wrap there, which only
matters while the loop is far from lock. From the start instant t0 (reset release or the write):

    k* = the first edge after t0 with |e_j| < 10 ps and e_j paired for every j ≥ k*
    t_lock = max(t_k*, last restart after t0) − t0

A restart is the sequencer leaving ACQUIRE or LOCKED. The rule is met only if k* exists and lock
is asserted at the end of the run. Otherwise the row prints the run length (300 µs), so it fails,
and stderr gives the reason and the step the sequencer ended in. A relock also fails this way when
the loop was not locked in the other mode before the write. Ref edges in the last half period of
the run are left out, since their fb edge may not have come yet.

### Bandwidth and phase margin

    G(s) = Icp · Kvco · Z(s) / (N · s) · exp(−s · Tref / 2)
    Z(s) = (1 + s R C1) / (s (C1 + Cp) (1 + s R Cs))

Icp is the mean of the up and dn currents at the isel the logic chose in that mode. The crossover
is bracketed by doubling and bisected in log frequency, since |G| falls monotonically. The phase is
taken without the delay, where it lies between −180° and −90°, and −ω Tref/2 is added after.

The Kvco window is the vctrl range over which the calibrated code's frequency moves by
LSB/2 + 7.8 MHz (one fine count, ref_hz · ratio / 512) either side of its value at `park_v`. The
LSB is f(code with bit 0 clear) − f(code with bit 0 set) at `park_v`. Each end is clipped at the
pump's compliance (stderr says so), and Kvco is taken on the segment inside the window. With
bandwidths bw_low and bw_high at the two ends:

    reported bandwidth = the bw with the smaller m(bw) = min(bw / 1 MHz, 3 MHz / bw)
    reported margin    = min(PM_low, PM_high)

m below 1 means the bandwidth lies outside 1 to 3 MHz.

### Supply tone

For each `tone_hz` the held loop gets a 10 mV tone (amplitude, the stricter reading). The output
edges are compared with an ideal 1 GHz clock locked to the reference, TIE_j = t_j − j · Tout. The
run goes on in blocks of whole tone periods, one period or enough periods to last 1 µs, until the
TIE's minimum and maximum over a block agree with the previous block within 0.01 ps + 0.5% of the
peak-to-peak. Blocks of at least 1 µs keep a fast tone from passing while the loop's own transient
(about 0.3 µs) still moves. The figure is the peak-to-peak of the last block, and a tone that is not
periodic after 64 blocks fails the run. The TIE includes the reference ripple of the pump mismatch,
which is under 0.01 ps on the test table.

### Phase step

After the 20 µs settle, every ref edge is delayed by 1 ns, so fb leads by 1 ns. The trajectory file
(`--trajectory FILE`) has one line per ref edge for 10 µs, `time_s error_s`, with time from the
instant the undelayed edge would have come and the error as measured (static error included).
The static error e_ss is the mean over the last microsecond before the step. The overshoot is
max(e − e_ss) as a percentage of the step, and the zero crossing is the first time e − e_ss reaches
zero, interpolated between ref edges.

## Scenario interface

`model/loop/scenario.hpp` is the interface for the logic bench. A `Scenario` is built from a table
(read with overrides of any key, or edited in memory and taken through `check_table`) with reset
held from time zero to a release time. It schedules register writes and reads, reset pulses,
frequency steps, temperature ramps (a drift in Hz/s; a later ramp of the opposite rate ends one) and
supply tones at given times, runs to a time, and returns:

- every change of the logic's outputs with its time;
- every change of the sequencer step, numbered as STATUS[7:4];
- the phase error per ref edge and vctrl at each ref edge;
- the counted TAP windows (count enable rising and falling in the logic domain, and the result);
- the register reads with their values.

## Tests

`make test-model` builds `build/bin/test_model` and runs it on `tests/cases/model_test_tt.table`,
a hand-written table with round numbers near the tt design. It takes about 1.5 s.

| group | what is checked |
|---|---|
| table reader | garbled numbers (suffixes, `inf`, `nan`, hex), an unknown key, a missing key, a duplicate key, wrong counts, non-ascending arrays and out-of-range values fail with file, line and key; overrides apply and a bad override fails |
| filter | a current step into R, C1 and C2 against v = I/C (t + (R C1 − τ)(1 − e^−t/τ)) to 1e-12; charge conservation; park relaxation against RK4; the held limit; crossings on both sides of a stationary point |
| tank | table points, extrapolation, the inverse-square model at code 32 by hand, the LSB of bit 0, Kvco against a finite difference, amplitude scaling |
| phase | a linear tank on an exponential vctrl against the closed form, and the bank model across table points against Simpson, within 1e-9 cycles; edge times; steps, drift and tone in closed form |
| loop gain | C2 = 0 and no delay against ω_c² = (K²τ² + √(K⁴τ⁴ + 4K²))/2 and PM = atan(ω_c τ) to 1e-6; the delay's −ω_c Tref/2; each pick in both orders; the Kvco window of the test table |
| lock instant | made-up error series: the first good edge, a late violation, an unpaired edge, a restart, no lock at the end |
| phase step | the event run against the linear continuous loop (RK4) within 3% of the step over 10 µs and the overshoot within 2 points; the static error of the 1% mismatch (2 ps); figures of a made-up trajectory |
| supply tone | one path at a time: 20 ps peak-to-peak from 1 ns/V on vdd, 2 ps through a rail gain of 0.1, 20 ps from the fb path at 100 kHz returned by the loop, and pushing far above the bandwidth against 2·push·A/(2π f f0) within 10% |
| dividers, compliance | no fb edge above `div_max_hz`; a 300 MHz offset holds vctrl at either compliance and never past it |
| with the logic | cold start locks at code 27 under 100 µs, the first search window reads 250, register reads of CODE and STATUS, two models alive at once, TAP at half rate while the rail is slow (125 counts) |
| command line | the executable on the test table prints every figure, a missing, garbled or absent table fails with no figure, and a table where no code reaches 4.0 GHz prints 300 for the lock rows, names ERROR and exits non-zero |

The linear reference leaves out the sampling. On the test table its largest difference from the
event run is 14 ps, 1.4% of the step.

## Results on the test table

From `build/bin/aboc_model tests/cases/model_test_tt.table`, model, on the hand-written test table,
which is not a corner of the design:

| figure | dual-core | single-core |
|---|---|---|
| code, trim, isel | 27, 21, 2 | 34, 18, 2 |
| bandwidth (MHz) | 1.888 | 1.965 |
| phase margin (°) | 66.6 | 66.4 |
| Kvco at the window ends (MHz/V) | 110, 115 | 110, 120 |
| supply tone, worst (ps peak-to-peak, at 5 MHz) | 3.68 | 3.69 |

| figure | value |
|---|---|
| cold lock (µs) | 54.8 (lock flag raised 75.2 µs after reset release) |
| relock into single-core (µs) | 52.2 |
| relock into dual-core (µs) | 53.6 |
| phase-step overshoot (%) | 13.5 |
| phase-step zero crossing (µs) | 0.172 |
| CPU, whole executable (s) | 0.8 |

`make model-speed` times 100 µs of cold start through the logic on `tests/cases/model_tt.table`, or
on the test table while that file does not exist. On the test table it takes 0.05 s of CPU.

## Not modelled

- Noise. The jitter rows need the noise stage of the model bench and a noise input in the table.
- The phase of each supply path. Every path is taken in phase with the tone.
- The pump current's change with vctrl inside the compliance, and its mismatch away from park.
- The fixed delays of the fb, TAP and output paths.
