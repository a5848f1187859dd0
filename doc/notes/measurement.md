# Measurement tool

Frequency, amplitude, edge, delay, power and lock figures are computed by our own tool, `build/bin/aboc_meas`, built by `make meas` from `model/meas/`. A bench writes its waveforms with ngspice `wrdata` and calls the tool once per figure group. We keep the arithmetic in one small C++ library so that every bench measures an edge or a period in the same way, and so that the arithmetic is tested apart from the circuits.

## Input

The deck writes the waveforms as follows.

```
set wr_singlescale
set wr_vecnames
wrdata FILE v(p) v(n) i(vdd)
```

ngspice 45 writes one header line of names padded to 18 characters, then one row per time point with every value in `%.10e` form (10 digits with `numdgt=10`). A negative value takes the place of the leading blank. The first name is `time`. An AC run writes `frequency` first and two columns per complex vector, and the tool refuses it because only transient data is measured. After a transient with `uic`, the first row is the first time step and not time zero.

Names are matched without regard to case, so `V(P)` finds `v(p)`. Only the columns a command names are kept in memory. The reader stops with an error on any of the following:

- a missing or empty file, or a file with fewer than two rows
- a first column other than `time`, or a requested column that is not in the header
- a row with a different number of values than the header
- a value that is not a finite number (including `nan`)
- a time that does not increase from one row to the next

## Crossings

Every figure is built on level crossings. A sample at or above the level counts as high, and a crossing lies between a low sample and a high one (rising) or a high one and a low one (falling). Its time is found by linear interpolation between the two samples. A sample that sits exactly on the level therefore gives one crossing, never two. A crossing counts when its time lies in `[from, to]`. The window defaults to the whole record and is clipped to it. There is no hysteresis, so a signal that rings across the level gives extra crossings and the level must be chosen where the edge is clean.

Where a command takes `--minus`, it works on the difference of the two columns.

## Commands

Options take SPICE scale suffixes (`5n`, `2.5u`, `1meg`). Every figure is printed as `name = value` with `%.9g`. On any error the tool prints one line on stderr, prints no figure and exits with status 1.

| command | required | optional | figures |
|---|---|---|---|
| `freq` | `--signal` | `--minus`, `--level` (0), `--from`, `--to` | `freq_hz` |
| `amp` | `--signal` | `--minus`, `--from`, `--to` | `amp_pk`, `amp_min`, `amp_max`, `mean` |
| `edges` | `--signal`, `--level` | `--minus`, `--falling`, `--from`, `--to` | `count`, `first_s`, `last_s`, `period_s`, `duty` |
| `delay` | `--from-signal`, `--to-signal`, `--level` | `--level-to`, `--from`, `--to` | `delay_s`, `delay_min_s`, `delay_max_s` |
| `tone` | `--signal`, `--freq` | `--minus`, `--from`, `--to` | `tone_amp` |
| `power` | `--voltage`, `--current` | `--from`, `--to` | `power_w` |
| `phase` | `--ref`, `--fb`, `--level` | `--cycles` (10), `--series`, `--from`, `--to` | `lock_pp_ps`, `phase_first_ps`, `phase_last_ps`, `phase_worst_ps`, `edges` |
| `lock` | `--ref`, `--fb`, `--level`, `--osc` | `--osc-minus`, `--osc-level` (0), `--cycles` (10), `--ratio` (32), `--from`, `--to` | `lock_pp_ps`, `phase_last_ps`, `phase_worst_ps`, `count_err` |
| `settle` | `--signal`, `--cycles`, `--freq-tol`, `--amp-tol` | `--minus`, `--level` (0), `--from`, `--to` | `freq_hz`, `amp_pk`, `freq_change_hz`, `amp_change_v`, `settled_from_s`, `settled_to_s`, `windows` |
| `mean` | `--signals` (a list in one quoted word) | `--from`, `--to` | one line per signal, under the signal's own name |
| `crossings` | `--signal`, `--level`, `--list` | `--minus`, `--falling`, `--from`, `--to` | `count`; the crossing times go to the `--list` file, one a line |
| `band` | `--signal`, `--tolerance`, `--final-from` | `--from`, `--to` | `final`, `settled_s` |

`settle` has a third exit status: 2 means the record was read but its last two windows disagree, or it holds fewer than two whole windows. It then prints no figure, and its message on stderr gives both differences, so a bench can tell a run that needs to be longer from one that failed.

An example call from a bench is shown below.

```
"$MEAS" freq osc.txt --signal 'v(p)' --minus 'v(n)' --from 20n > osc.meas
figure freq_hz "$(awk '$1 == "freq_hz" { print $3 }' osc.meas)"
```

Names must be quoted in the shell because of the parentheses.

## What each figure computes

With N rising crossings t_1 .. t_N in the window, the frequency is (N - 1) / (t_N - t_1). At least 3 crossings are needed. Because only the first and last crossing set the result, the interpolation error of one crossing is divided by the number of cycles.

For `amp`, the figures follow from the difference signal x(t) over the window:

- `amp_pk` is (max x - min x) / 2 over the samples.
- `mean` is the time average of x by the trapezoid rule, with the window ends interpolated.
- `amp_min` and `amp_max` are the smallest and largest per-cycle half swing, where a cycle runs between rising crossings of the mean. With less than one whole cycle in the window, the whole window counts as one cycle and both equal `amp_pk`.

Peaks are taken from the samples, so at 50 steps a cycle a sine peak reads up to 0.2% low.

For `edges`, the period is (t_last - t_first) / (count - 1). The duty is the high time of each period divided by that period, averaged over the periods. The high time is taken from the opposite crossing inside the period. At least 2 edges are needed, so a signal that does not toggle makes the command fail.

For `delay`, every rising crossing of A in the window is paired with the first rising crossing of B at or after it. B may cross after the end of the window, so a late A edge still finds its partner. A edges with no later B edge are left out. The order matters. With B lagging A by d on a common period T, A to B gives d and B to A gives T - d.

For `power`, the figure is the time average of -v(t) i(t) by the trapezoid rule over the window. ngspice reports a source current as flowing into its positive terminal, so a supply that delivers power has a negative current and `power_w` is positive.

## Settling rule

`settle` applies the oscillator settling rule (R3-1). The rising crossings of the (differential) signal are grouped into windows of `--cycles` whole cycles, counted back from the last crossing in the window, so the last window always ends at the end of the record and a part window is left at the start. Each window gets its frequency, `cycles` over its length, and its peak, half of the largest minus the smallest sample inside it. The run has settled when the last window and the one before it agree within `--freq-tol` in frequency and within `--amp-tol` in peak. The figures are the last window's frequency and peak, the two changes (last minus the one before, so a rising frequency gives a positive change), and the span of the last two windows, which the benches use for every other reading of a settled run. Tolerances that are not positive are an error.

The rule compares neighbouring windows only, so a node that drifts slowly enough never shows. A drift of 0.5 MHz a window is 0.4 MHz/ns at 4 GHz, and an exponential of time constant τ passes once its remaining error is under 0.5 MHz · τ / 1.25 ns. The oscillator benches therefore start their slow nodes from settled values as well (see the note on the oscillator).

## Mean, crossings and band

`mean` gives the time average of several columns over one window in one pass of the file, which the oscillator benches use to keep the settled values of about forty nodes. `crossings` writes every crossing time in the window to a file, for benches that count periods one by one, and fails when there is none. `band` gives the final value of a signal, its time average from `--final-from` to the end of the record, and the time at which it enters |v - final| <= tolerance · |final| for good. The entry is interpolated between the last sample outside the band and the next one. A signal that is outside the band at the end of the window has not settled, and that is an error.

## Lock figures

The `lock` command finds rising crossings of ref and fb at `--level`, and rising crossings of osc (less osc-minus) at `--osc-level`. Ref edges are taken inside the window. A ref edge closer than half a mean ref period to either end of the record is dropped, because its fb partner may lie outside the record.

The last `cycles` + 1 remaining ref edges bound the last `cycles` ref periods. Each of these ref edges is paired with the nearest fb edge, leading or lagging, and the phase error is e = t_fb - t_ref, positive when fb lags. The figures are then defined as follows:

- `lock_pp_ps` is max e - min e.
- `phase_last_ps` is e at the last of these ref edges.
- `phase_worst_ps` is the largest |e|.
- `count_err` is |n - ratio * cycles|, where n counts the oscillator rising crossings in [first, last) of these ref edges.

The command fails with fewer than `cycles` + 1 usable ref edges, or with fewer than `cycles` + 1 fb edges within half a ref period of them.

## Tests

`make test-meas` builds `tests/meas/test_meas.cpp` against the library and runs it with the tool's path. Each failed check prints one line and the run ends with `N passed, N failed`. The waveforms are made in memory, and some are also written as `wrdata` files in a scratch folder under /tmp and measured through the command line. The tests cover the following:

- a 4.0 GHz sine on an uneven time grid (about 60 points a cycle), which must read within 1e-6 of its frequency, and whose first rising crossing and crossing count are checked so that a doubled count or a falling edge taken for a rising one fails
- crossings at a level inside a window, and a sample exactly on the level
- amplitude and mean of a known sine, and per-cycle swings stepping up and stepping down
- duty and period of trapezoidal square waves on rising and falling edges
- a known delay of 37 ps, the reversed pair giving T - d, and a second level on B
- minimum, maximum and worst values of delay and phase error given in both orders
- lock figures from synthetic edges with a count error of +1, -1 and 0 (the first two both give 1), and fb leading ref
- power of a known v and a negative i, including a window that ends between samples
- the settling rule on a steady 4.0 GHz tank (frequency within 1e-6, peak within 3 mV, the last window ending on the 40th cycle), on steps of 20 mV and of 2 MHz placed exactly on the boundary of the last two windows in both directions, on a decaying envelope that must fail early in its record and pass late, on a growing one, on a frequency that settles, on a steady ramp of 1 MHz/ns whose change must read 1.25 MHz a window, and with one-cycle windows that see the same ramp in steps of 0.25 MHz
- `band` on first-order rises and falls (entry at τ ln 100 for 1% and τ ln 1000 for 0.1%), on a damped ring, on a signal already inside the band, and on a ramp that never settles
- `mean` and `crossings` through the command line, including a single crossing
- failing inputs, each of which must throw or exit non-zero: missing file, empty file, missing column, garbled number, `nan`, wrong column count, repeated or decreasing time, too few edges, an empty window, a bad option and an unknown command; for `settle` a short record, a missing or zero `--cycles`, a negative tolerance and a missing tolerance, and an unsettled record exits with 2 and prints no figure

We checked that the tests catch a swapped sign of either settling change, a doubled window frequency, a doubled window peak, windows counted from the start of the record, and a rule that ignores the peak. They also catch a swapped power sign, a doubled frequency, swapped edge slopes, a missing absolute value in the count error, a swapped phase sign, a lost minimum or maximum, and a doubled `amp_pk`.

## Trapezoidal warping test

`make test-dr10` runs `tests/meas/dr10.sh`. It simulates the ideal tank of `tests/cases/meas/lc_tank.sp` (1 nH with the capacitance for exactly 4.0 GHz, started by an initial voltage of 0.5 V) with `method=trap` at a fixed step of T/50 and T/200 for 100 ns. The runs are made in a scratch folder under /tmp with its own `.spiceinit` and one thread. The step is held by giving it as both the print step and the maximum step. The script checks that every step between 5 ns and 99 ns equals the set step, because ngspice ramps the step up at the start and shortens the last one to land on the stop time.

For the trapezoidal rule, an undamped resonance at w runs at w_num = (2/h) atan(w h / 2). Each measured drop 1 - f_meas / f must lie within 25% of this, which catches a factor of two or a sign error.

| steps a cycle | step | measured drop | analytic drop |
|---|---|---|---|
| 50 | 5 ps | 1312.8 ppm | 1312.8 ppm |
| 200 | 1.25 ps | 82.2 ppm | 82.2 ppm |

The drop at 50 steps is 5.25 MHz at 4.0 GHz. The test fails if ngspice is not installed.

## Phase series

`phase` pairs the first usable ref edge with its nearest fb edge, which must lie within half a ref period, and every later ref edge with the fb edge that follows in order, as the PFD counts them. An error past half a period, or a cycle slip, therefore shows as it is instead of wrapping. The series (ref edge time, error in ps) goes to the `--series` file when one is named, and ends with the fb edges. The summary figures cover the last `--cycles` plus one edges. It serves the settling run of the loop, whose behavioural divider has no oscillator node to count.

## Tone

`tone` gives the amplitude of one frequency component, as the magnitude of the first Fourier coefficient pair 2/T ∫ x cos ωt dt and 2/T ∫ x sin ωt dt, integrated by the trapezoid rule over the whole periods that fit from the window's start. The reference spur comes from it: a vctrl ripple of amplitude A at the reference frequency f_ref puts sidebands of Kvco·A/(2·f_ref) on the oscillator, so the spur is 20·log10(Kvco·A/(2·f_ref)) dBc. Samples must be dense against the frequency, which a transient at the oscillator's step always is.
