# Logic bench

The logic bench closes the logic's loops around the loop model. Each case builds a `Scenario`
(the model's testbench interface) from a model table, schedules register writes, reset pulses,
frequency steps or temperature ramps, runs the RTL in the event-driven loop and then checks the
traces: the sequencer steps, every change of the logic's outputs, the TAP count windows, the
phase error at each reference edge, vctrl and the register reads. The RTL is the one `make model`
verilates, so a change in `rtl/` reaches the bench through the same build.

The bench prints one line a check on stderr (case, check, `pass` or `FAIL`, the values) and
`failures = N` on stdout. A case that throws, for instance on a missing or garbled table or a
model that stops, fails with a `case ran` line that gives the reason. The executable exits 0
whenever it ran, whatever N is.

## Build and run

| command | what it does |
|---|---|
| `make logic-bench` | builds `build/bin/logic_bench` from `tb/logic_bench*.cpp`, linked with `build/loop/*.o` and `build/verilated/libaboc_logic.a` as `make model` builds them |
| `build/bin/logic_bench [CORNER=TABLE ...] --base TABLE` | cold lock in both modes for each `CORNER=TABLE`, every other case on the base table |
| `tb/run_logic.sh` | builds with make, runs the bench and `tb/reset_test.sh`, prints `failures = N` and `reset_unknowns = N` on stdout and the CPU time of each on stderr |
| `signoff sim signoff/aboc.toml logic --corner tt` | the same through signoff, the `logic` bench with its rows `logic_bench` and `logic_reset` |

`tb/run_logic.sh` passes `tt`, `ss_hot` and `ff_cold` with `tests/cases/model_CORNER.table` and
takes `tests/cases/model_tt.table` as the base table. While that file is missing the base is the
hand-written `tests/cases/model_test_tt.table`, and stderr says so. A missing corner table is
never skipped, since its two cold-lock cases fail. The script's files go to `$SIGNOFF_DIR`, or
to `build/logic_bench/` when that is unset. It exits non-zero only when the bench or the reset
test could not be built or run to its result line.

## Rules behind the checks

- The target is ratio · ref_hz (4.0 GHz). A trial at frequency f counts 256 · f / 4.0 GHz over a
  256-cycle window, give or take one count for the synchronisers, and a fine count is
  4.0 GHz / 512 = 7.8 MHz.
- Right code. The code whose park frequency (plus any frequency step or drift applied in the
  case) lies nearest the target is right. Its neighbour is accepted too when it lies no more
  than one fine count further from the target, because a 512-cycle count cannot order the two.
- Right trim. The final trim is the first tail code at which the table's amplitude at the final
  code and park trips `amp_trip_v`, minus one (not below 0). The coarse trim is the same at code
  32.
- Trim trials (R3-4). Every ramp that trips must read 0, 1, ..., m and end at m − 1, so no trial
  lies more than one code above its final trim. Both trims of every calibration are checked in
  every case that trims.
- Fine step. The first 512-cycle count moves the code by one when its error is beyond FINE_TOL
  (1 after reset), and the code with the smaller error is kept, ties to the searched code.
- Lock. Lock rises after the start and stays high to the end of the run, the sequence from the
  start is exactly RESET or LOCKED, then COARSE_TRIM, SEARCH, FINE, FINAL_TRIM, ACQUIRE, LOCKED,
  and every reference edge of the last microsecond has its fb edge within 10 ps. STATUS, CODE
  and TRIM are read back at the end.
- ERROR. The step stays at ERROR with `cal_error` high and no restart for 200 µs, `park` high,
  `cp_en` and `lock` low, and STATUS reads ERROR with `cal_error` and, in automatic mode, the
  fallback bit.
- Late. The model does not expose the logic's `late` input. The bench takes the flag as seen in a
  window when a reference edge in it has a phase error beyond the table's `late_s` or no fb edge
  within half a period, which is when the model's PFD pulse is still high at `late_s`.

## Cases

| case | what is checked | finding |
|---|---|---|
| `cold_dual_CORNER`, `cold_single_CORNER` | cold lock with each corner's table, automatic and forced single (CTRL written in the reset step): settle and windows, coarse trim, steps in order, lock held, mode, right code, fine step, final trim, phase error under 10 ps, registers, trim trials | R3-12, R3-4, DR-8 |
| `fail_amplitude` | amplitude tables scaled so no code trips at trim 31: one full ramp in dual core, fallback, one in single core, then ERROR held 200 µs, never locked, STATUS | mode control |
| `fail_reach` | frequency tables moved so code 0 stops 20 MHz short of the target at the pump's limit, beyond REACH at park: FINE in each mode, no ACQUIRE, fallback, ERROR held | DR-2 (REACH) |
| `forced_dual` | CTRL = 0x01 in the reset step, lock in dual core | mode control |
| `forced_dual_fails` | forced dual with the dual amplitude scaled down: ERROR with no fallback, single core never tried | mode control |
| `relock_to_single`, `relock_to_dual` | from lock, a write of the other forced mode: lock low within 0.5 µs, a new bank search, the new mode's code, lock held | relock rows |
| `step_beyond_reach` | from lock, a frequency step 40 MHz beyond what the pump's low limit can take back: lock drops, a new search, lock at another and right code | DR-2 |
| `held_off_r2_2` | code 0 placed 10 MHz short of the target at the pump's limit in both modes, REACH raised to let it into ACQUIRE: the late flag in every ACQUIRE window while the count stays within one, vctrl at the limit, two timeouts a mode, fallback, ERROR, lock never asserted and never read in STATUS (read every 5 µs) | R2-2, R3-12 |
| `reset_in_search` | a 200 ns reset pulse 8 µs into SEARCH: a clean sequence from RESET, the first trial at code 32, no window before settle falls, lock at the right code | reset |
| `rail_default_r2_1` | base table: no window before settle falls, settle high at least `rail_settle_s`, first count at full rate | R2-1 |
| `rail_long_wait_r2_1` | `rail_settle_s` 3.07 µs, longer than the default reset step, with SETTLE_WAIT written to 255 (4.08 µs): the same checks and lock at the right code | R2-1 |
| `rail_short_wait_r2_1` | the same table with the default SETTLE_WAIT: the outcome, and no lock at a wrong code at any time | R2-1 |
| `first_trial_r2_3` | the lowest code above 32 that leaves 40 MHz between the top of its varactor range and code 32, placed 4 MHz above the target, and `div_max_hz` halfway across that gap: the first trial reads invalid and keeps bit 5, lock at the right code | R2-3 |
| `dr2_bitB_above`, `dr2_bitB_below` | for each search bit B, the frequency table moved so that bit B's trial runs at 4.0 GHz · 257/256 or · 255/256: that trial is counted, its count lies within one of 257 or 255, the bit follows the count read, and the end result is the right code and lock | DR-2 |
| `drift_within` | from lock, a drift of 60% of what the varactor can still take up, over 100 µs: lock and LOCKED held, vctrl where the table puts it, phase error | DR-2 |
| `drift_beyond` | from lock, a drift 40 MHz beyond the pump's high limit, over 20 µs: lock drops, a new search, lock at another and right code | DR-2 |

The derived tables are edited in memory. A frequency table is moved by adding one amount to
`MODE_freq_hz`, found from the bank model so that the chosen code runs at the chosen frequency
and vctrl. `MODE_amp_v` stays as it is, so each code keeps its amplitude ratio to the reference
code. Where a moved table would leave code 32, the trial code or the right code without a trip
by trim 28, `MODE_amp_v` is scaled up just enough, and the case's `setup` line gives the factor.
That keeps the case about the search and not about the amplitude.

For bits 5 to 1, and for bit 0 above the target, the trial code is the one of the bit's form
nearest the base table's own code. Below the target bit 0's trial is code 1. Any other odd code
has an earlier trial one code below it, which then counts within a tenth of a count of the
target and may turn the search away before bit 0 is tried.

With SETTLE_WAIT too short for the rail, the rail takes `rail_slow_settle_s` and TAP runs at half
rate until then. Every trial reads below 128 (invalid), the search ends at code 63 and the fine
step's error is beyond REACH, so the dual-core calibration fails. On the tt table
(`rail_slow_settle_s` 168 µs) the single-core calibration fails the same way and the logic ends
in ERROR. On the test table (40 µs) the fallback's search starts on a settled rail and locks at
the right single-core code. Either way the logic never locks at a wrong code, which is what the
check asks.

## Results

Run `tb/run_logic.sh` with the schematic tables of the model bench
`tests/cases/model_tt.table` (also the base table) and `tests/cases/model_ss_hot.table`.
`tests/cases/model_ff_cold.table` did not exist yet, so its two cases could not run.

| case | checks | failed | values |
|---|---|---|---|
| `cold_dual_tt` | 13 | 0 | lock 66.3 µs after release, code 23 at +11.8 MHz (24 at −5.8 MHz also accepted), trims 22 then 18 |
| `cold_single_tt` | 13 | 0 | lock 75.1 µs, code 38 at +4.2 MHz, trims 20 then 22 |
| `cold_dual_ss_hot` | 13 | 0 | lock 71.7 µs, code 17 at +2.0 MHz, trims 30 then 17 |
| `cold_single_ss_hot` | 13 | 1 | lock 68.8 µs, code 29 at +17.1 MHz where 30 runs at −2.7 MHz (final code) |
| `cold_dual_ff_cold`, `cold_single_ff_cold` | 1 each | 1 each | no table |
| `fail_amplitude` | 9 | 0 | ERROR at 14.5 µs, STATUS 0x7c |
| `fail_reach` | 9 | 0 | fine counts 499 and 499, ERROR at 79.2 µs |
| `forced_dual` | 9 | 0 | lock 66.3 µs, code 23 |
| `forced_dual_fails` | 7 | 0 | ERROR at 8.3 µs, STATUS 0x76 |
| `relock_to_single` | 12 | 0 | lock 72.9 µs after the write, code 23 to 38 |
| `relock_to_dual` | 12 | 0 | lock 64.2 µs after the write, code 38 to 23 |
| `step_beyond_reach` | 12 | 0 | step +106.8 MHz, lock low after 4.9 µs, relock 69.6 µs, code 23 to 30 |
| `held_off_r2_2` | 13 | 0 | late in 32 of 32 ACQUIRE windows, 16 of 16 late windows within one count, vctrl 1.728 V at −10.1 MHz, ERROR at 305.2 µs, 60 STATUS reads without lock |
| `reset_in_search` | 16 | 0 | reset after two trials, lock 66.2 µs after the second release |
| `rail_default_r2_1` | 4 | 0 | settle high 2.03 µs against 1.66 µs, first count 247 |
| `rail_long_wait_r2_1` | 13 | 0 | settle high 4.06 µs against 3.07 µs, first count 247, lock 64.0 µs |
| `rail_short_wait_r2_1` | 5 | 0 | first count 123, steps 0 1 2 3 1 2 3 7, ends in ERROR |
| `first_trial_r2_3` | 11 | 0 | code 38, code 32 at 4.110 GHz against `div_max_hz` 4.081 GHz counts 0 and keeps bit 5 |
| `dr2_bit5_above` … `dr2_bit0_above` | 13 each | 1 each | every trial counts 257 and keeps its bit, and the search ends at the trial code at +15.6 MHz (final code) |
| `dr2_bit5_below`, `bit4`, `bit2`, `bit1` | 13 each | 1 each | every trial counts 255 and clears its bit, and the search ends one code faster than right, at +16.5 to +19.8 MHz (final code) |
| `dr2_bit3_below`, `dr2_bit0_below` | 13 each | 0 | code 23 at +1.9 MHz, code 0 at +0.2 MHz |
| `drift_within` | 4 | 0 | −43.0 MHz, vctrl 0.790 V to 1.270 V (table 1.270 V) |
| `drift_beyond` | 12 | 0 | −111.7 MHz, lock low after 22.1 µs, code 23 to 17 |

The figures of this run are `failures = 13` over 358 checks, in 3.1 s of CPU, and
`reset_unknowns = 0`, in 0.1 s. Two failures are the missing ff_cold table and eleven are
`final code` misses. Every other check passed, among them every lock, phase-error, trim and
ERROR check. With the hand-written test table as base and as the only corner
(`build/bin/logic_bench test=tests/cases/model_test_tt.table --base
tests/cases/model_test_tt.table`) the bench reads `failures = 6`, the six `dr2_bitB_above`
cases, over 330 checks.

The coarse trim of `cold_dual_ss_hot` trips at code 31 at code 32, the last code of the tail
DAC, so a dual-core part slightly weaker than the ss_hot table would fail the coarse trim and
fall back.

## Misses

Every miss has one cause. The search ends at the last code that counts above 256. That code runs
15.6 MHz above the target when it counts 257, and up to about 20 MHz above it when the next code
runs just above the target but counts 256. The 512-cycle count of that code reads 514, an error
of +2, which is within FINE_TOL, so the fine step does not try the next code, though that code
runs within 4 MHz of the target. The loop still locks at the code it kept, since the
varactor reaches one LSB and a fine count from park (ABOC architecture, Logic), and the phase
error settles under 10 ps. The architecture's tolerance of LSB/2 plus a count is about two
counts, so the logic does what its note says, and the miss lies between that tolerance and the
right-code rule. The cold single-core lock at ss_hot shows it without any edit of the table.

A manual run of the DR-2 cases with FINE_TOL written to 1 in the reset step (the bench changed
in a scratch copy, not in the tree) moved each of them to the right code and met every check,
on the tt table and on the test table. We have not changed the RTL or its default.

## Planted fault

`tests/faults/lock_ignores_late.patch` drops the late flag from the clean-window test in
`aboc_lock_detect`. We applied it with `patch -p1` to a copy of the tree and ran
`tb/run_logic.sh` there. The bench rebuilt the Verilated logic and read `failures = 18`, the
thirteen of the clean tree and five in `held_off_r2_2`. Its loop locked at 60.7 µs and then lost
and regained lock again and again (17 of 138 STATUS reads with lock, no ERROR by 700 µs, more
than two ACQUIRE steps a mode). No other case changed. The fault's `[[fault]]` entry names
`spec:logic_bench`, which can show it only once the clean tree reads 0.

## Bench failures met

- The first `dr2_bit0_below` placed bit 0's trial at code 25. The trial before it, at code 24,
  ran 1.4 MHz above the target and read 256, which cleared bit 3, so the search never tried
  code 25. That case's trial is now code 1.
- The first `first_trial_r2_3` placed the target at code 44. On the tt table the final trim
  never tripped there, because the amplitude at code 44 is 0.84 of the reference code's, and
  the case fell back to single core. The code is now the lowest that leaves the divider gap,
  and the amplitude is raised where a moved table would not trip.
- Scaling `MODE_amp_v` with the square of the reference code's frequency, so that each code kept
  its amplitude at a given frequency, made the coarse trim at code 32 fail in every case that
  moves the target to code 0 or 1. The amplitude table is now left as it is and raised only
  where needed.
