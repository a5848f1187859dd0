# Logic

The logic calibrates the oscillator and supervises the loop. It runs at 62.5 MHz from the
125 MHz reference divided by two, counts TAP against that clock to search the bank, ramps the
tail DAC against the peak detector, declares lock from the count and the PFD's late flag, and
falls back to single core when the dual-core calibration fails. It is synthesisable
SystemVerilog for sky130_fd_sc_hd in `rtl/`, one module a file, with `aboc_logic` as the top.

| module | function |
|---|---|
| `aboc_logic` | top: the ÷2 logic clock, the resets, input synchronisers and wiring |
| `aboc_reset_sync` | reset synchroniser, one in each clock domain |
| `aboc_sync` | two-flop synchroniser |
| `aboc_tap_counter` | TAP counter in TAP's own domain, with a Gray output register |
| `aboc_count_window` | starts, stops and reads the TAP counter |
| `aboc_amp_trim` | tail DAC ramp |
| `aboc_bank_search` | binary bank search and the fine step |
| `aboc_lock_detect` | lock, loss of lock and acquisition timeout |
| `aboc_sequencer` | calibration steps, mode control and the analog control outputs |
| `aboc_registers` | register block on the synchronous port |

## Ports

| port | dir | width | in reset | function |
|---|---|---|---|---|
| `ref_clk` | in | 1 | | 125 MHz reference |
| `rst_n` | in | 1 | | asynchronous reset, active low |
| `tap` | in | 1 | | oscillator / 64, level shifted (62.5 MHz at 4.0 GHz) |
| `amp_hi` | in | 1 | | peak detector, asynchronous, high above the trip |
| `late` | in | 1 | | PFD late flag, asynchronous, high when the last up or dn pulse was still high about 1 ns after its edge |
| `reg_we` | in | 1 | | write strobe, synchronous to `clk_logic` |
| `reg_addr` | in | 4 | | register address |
| `reg_wdata` | in | 8 | | write data |
| `reg_rdata` | out | 8 | 0x00 | read data of `reg_addr`, registered every logic cycle |
| `clk_logic` | out | 1 | 0 | 62.5 MHz logic clock for the register master |
| `bias_en` | out | 1 | 0 | `bias_beta` and `reg_clk` enable |
| `settle` | out | 1 | 1 | `reg_clk` filter bypass |
| `park` | out | 1 | 1 | pump park switch, vctrl held at mid-rail |
| `cp_en` | out | 1 | 0 | pump enable |
| `isel` | out | 2 | 2 | pump current, Icp = (2 + isel) × 50 µA nominal |
| `trim` | out | 5 | 0 | tail DAC code of both cores |
| `code` | out | 6 | 32 | bank code of both cores, higher code for more capacitance and a lower frequency |
| `dual` | out | 1 | 0 | 1 for dual core, 0 for the single-core fallback |
| `lock` | out | 1 | 0 | lock flag |
| `cal_error` | out | 1 | 0 | calibration failed in every allowed mode |

Every output comes from a flip-flop with an asynchronous reset. While `rst_n` is low the bias is
off and the mode reads single core, so the analog blocks are off in reset and STATUS reads 0x00.
`bias_en` and `dual` rise on the first logic clock edge after the logic domain leaves reset.

## Clocks and resets

| domain | clock | contents |
|---|---|---|
| reference | `ref_clk`, 125 MHz | reset synchroniser, the ÷2 flip-flop |
| logic | `clk_logic`, 62.5 MHz from the ÷2 flip-flop | everything else |
| TAP | `tap`, 62.5 MHz in lock, 78 MHz at the dividers' 5.0 GHz | enable synchroniser, counter, Gray register |

`rst_n` clears every flip-flop at once, and each domain releases its reset through two flops of
its own clock. The ÷2 flip-flop is held until the reference domain releases, so `clk_logic` is
low in reset and starts with a full cycle. The logic domain releases two logic edges later. The
TAP domain releases only once TAP runs, and until then every count reads as missing.

The flow needs these constraints:

- `ref_clk` at 8 ns, and a generated clock of ÷2 at the Q of the divider flip-flop (`clk_logic`
  in `aboc_logic`), which also drives the `clk_logic` pin.
- `tap` at 12.8 ns, asynchronous to the other two.
- Every path between the logic and TAP domains ends in a synchroniser: `count_enable` into the
  TAP domain, and the acknowledge and the Gray bus back. The Gray bus is read only after it has
  been still for several cycles, so these paths are cut.
- The reference and logic domains share their source and exchange no data.

In simulation the asynchronous reset acts on an edge. A bench must give `rst_n` a falling edge
after time zero (start it high or unknown). With `rst_n` low from time zero the logic-domain
flip-flops see neither a reset edge nor a clock edge, because the ÷2 is held, and stay unknown.

## Sequence

The table gives the cycles of the logic clock (16 ns) for the default register values. The
steps are numbered as in STATUS.

| step | outputs | what happens | cycles | time |
|---|---|---|---|---|
| 0 RESET | bias_en 1, settle 1, park 1, cp_en 0, trim 0, code 32 | waits SETTLE_WAIT cycles; TAP is never counted | 128 | 2.05 µs |
| 1 COARSE_TRIM | settle 0, park 1, code 32 | trim ramps from 0, one code every TRIM_WAIT cycles, until `amp_hi` | 12 a code, 384 at most | 6.1 µs at most |
| 2 SEARCH | park 1 | six trials of 256 cycles, MSB first | 6 × 268 | 25.7 µs |
| 3 FINE | park 1 | one or two counts of 512 cycles at the chosen code and a neighbour | 524 or 1048 | 8.4 or 16.8 µs |
| 4 FINAL_TRIM | park 1 | trim ramps again from 0 at the chosen code | 12 a code, 384 at most | 6.1 µs at most |
| 5 ACQUIRE | park 0, cp_en 1 | windows of 256 cycles until four clean windows in a row | 268 a window | 21.4 µs to the flag with a late first window |
| 6 LOCKED | lock 1 | windows continue and watch for loss of lock | 268 a window | |
| 7 ERROR | cal_error 1, park 1, cp_en 0, lock 0 | held until reset, a restart write or a change of the forced mode | | |

`bias_en` stays high in every step after the release. `trim` and `code` keep their last values
in ERROR.

We worked the cold lock from these counts. Pump-on comes at most 2.05 + 6.1 + 25.7 + 16.8 + 6.1 =
56.8 µs after the release, and about 43 µs for a trip near code 17 and one fine count. With the
10 µs that the loop takes to settle in ABOC architecture (Logic), the phase error settles by
about 53 µs, and by 67 µs at most. The lock flag follows 21.4 µs after pump-on, at about 65 µs,
and by 78 µs at most. A relock after a mode write skips the reset step and flags lock by about
76 µs after the write at most. These are cycle counts of the RTL. The lock times themselves
come from the model's closed-loop runs, which have not been made yet.

## TAP counter and count windows

The counter runs on TAP. The logic domain raises `count_enable`, two TAP flops synchronise it,
and the TAP edge that first sees it high restarts the count at 1. Every later TAP edge with the
synchronised enable high adds one, so a window counts the TAP edges at which the enable is high.
The count saturates at 1023 and is copied every TAP edge into a 10-bit Gray register. The
synchronised enable goes back to the logic domain through two flops as the acknowledge.

A window takes 268 cycles with TAP at 62.5 MHz:

| part | cycles | reason |
|---|---|---|
| start | 1 | the requester's start pulse reaches the controller |
| lead | 4 | the oscillator settles after a code change (the bank's off-state bias takes about 10 ns) |
| count | 256 or 512 | `count_enable` high |
| drain | about 5 | the enable falls through two TAP flops and the acknowledge through two logic flops |
| read | 2 | the Gray bus passes its two logic flops after the acknowledge has fallen |

The count is read, converted to binary, only after the enable and then the acknowledge have
fallen, so the Gray register has been still for at least two logic cycles. A count reads 0
(missing) when the acknowledge is already high at the start, has not risen 16 cycles after the
enable, or has not fallen 16 cycles after the enable has. The last case is a TAP that stops with
the enable high, and the first case catches it again when it restarts. A window that a restart
interrupts is drained without a result.

The window's error is the count minus its target (256 or 512). One count is 15.6 MHz of
oscillator in a short window and 7.8 MHz in a long one. A higher count means the oscillator is
fast.

## Calibration

- Trim. The tail code starts at 0 and rises by one every TRIM_WAIT cycles. `amp_hi`, through two
  flops, is read in the last cycle of each code. At the first code that reads high the trim
  drops to that code minus 1 (not below 0), so no trial passes the final code by more than one
  step (design review R3-4). If code 31 does not trip, the mode fails. The detector responds
  within tens of nanoseconds, and the default of 12 cycles leaves about 160 ns after the
  synchroniser.
- Search. The first trial is code 32. For bit i, from bit 5 down to bit 0, the bit is set and a
  256-cycle window is counted. The bit is kept when the count is above 256, or below 128 (a
  divider above its limit). A count of exactly 256 clears it.
- Fine step. The searched code is counted over 512 cycles. If the error is beyond FINE_TOL, the
  code moves by one (a positive error to code + 1) and is counted again, and the code with the
  smaller absolute error is kept. Ties keep the searched code. No move is made past 0 or 63. A
  long count below 256 is taken as fast, with an error of +511. If the kept error is beyond
  REACH, the mode fails.
- FINE_TOL is 1 after reset. The search ends at the last code that counts above 256, which can
  be up to about 20 MHz fast, and with a tolerance of 2 that code read +2 and stayed while its
  neighbour lay within 4 MHz of the target (logic bench, DR-2 cases). Counting the neighbour
  costs one more 512-cycle window and the closer code is always kept.

## Lock

- A window is clean when its count is within 256 ± 1 and `late` was not seen. `late` is sampled
  every logic cycle, from the end of the previous window to the end of this one, so the gaps
  between windows are watched too. That is one sample in two reference cycles, so a single late
  pulse can pass unseen, while a loop held off frequency sets the flag in every cycle.
- Lock is declared at the end of the fourth clean window in a row in ACQUIRE.
- The timeout counts windows from pump-on. If TIMEOUT windows end without lock, the calibration
  restarts at COARSE_TRIM with the pump off and parked, and a second timeout in the same mode
  fails that mode. Lock clears the timeout count.
- In LOCKED, two windows in a row off by more than 2 counts, or two windows in a row with `late`,
  clear the lock and restart the calibration at COARSE_TRIM.
- The bank code and trim stay as calibrated while locked. A temperature change after
  calibration can move the tank beyond the varactor's reach, and that is then handled as a loss
  of lock, with a new calibration.

Because a loop held off frequency at the pump's limit keeps its count within one but has `late`
in every window, it is never called locked (design review R2-2). The first window after pump-on
usually sees `late`, so lock comes after five windows, 21.4 µs. The timeout of eight windows
ends at 34.3 µs and leaves three windows of margin (design review R3-12). A TIMEOUT below 4
never lets the loop lock.

## Mode control

| event | automatic mode | forced mode |
|---|---|---|
| first calibration after reset | dual core | the forced mode |
| failure in dual core | single core, the whole sequence from COARSE_TRIM, STATUS[3] set | ERROR |
| failure in single core | ERROR | ERROR |
| write of a forced mode that differs from the running mode | | restart at COARSE_TRIM in the new mode, STATUS[3] cleared |
| restart write | restart at COARSE_TRIM in the running mode | same |
| restart write or change of mode_force in ERROR | restart at COARSE_TRIM in dual core, STATUS[3] cleared | restart in the forced mode |

A mode fails when the trim does not trip at code 31, when the fine step's kept error is beyond
REACH, or at the second acquisition timeout. Modes 0 and 3 are both automatic, so a change
between them is not a change of mode. A restart write in the reset step is ignored, because TAP
is not valid until `settle` falls. `isel` follows the ISEL field of the running mode every cycle.

## Registers

| addr | name | access | reset | fields |
|---|---|---|---|---|
| 0x0 | CTRL | RW | 0x00 | [1:0] mode_force: 0 automatic, 1 forced dual, 2 forced single, 3 automatic; [7] restart, write 1, reads 0 |
| 0x1 | STATUS | RO | 0x00 | [0] lock, [1] dual, [2] cal_error, [3] fell back to single core, [7:4] step |
| 0x2 | CODE | RO | 0x20 | [5:0] bank code |
| 0x3 | TRIM | RO | 0x00 | [4:0] tail code |
| 0x4 | ISEL | RW | 0x0A | [1:0] isel in dual core, [3:2] isel in single core |
| 0x5 | FINE_TOL | RW | 0x01 | fine-step tolerance in 512-cycle counts |
| 0x6 | REACH | RW | 0x05 | largest 512-cycle error the varactor takes up |
| 0x7 | TRIM_WAIT | RW | 0x0C | logic cycles a trim code, 0 acts as 1 |
| 0x8 | SETTLE_WAIT | RW | 0x80 | logic cycles of the reset step, 0 acts as 1 |
| 0x9 | TIMEOUT | RW | 0x08 | acquisition timeout in windows |
| 0xA | COUNT | RO | 0x00 | last window's count minus its target, signed, saturated to -128..127 |
| 0xB..0xF | | RO | 0x00 | read 0 |

Unused bits read 0. A read returns the register one cycle after `reg_addr` is set. The reset
step starts at the release, so a new SETTLE_WAIT takes effect only if it is written within that
step.

## Signals for benches

The top keeps these internal signals under plain names for a Verilator bench to mark public.

| signal | width | meaning |
|---|---|---|
| `count_enable` | 1 | high while TAP is counted, in the logic domain |
| `step` | 3 | the sequencer's step, coded as in STATUS |
| `window_done` | 1 | one-cycle pulse when a window's count is read |
| `window_count` | 10 | that count, 0 when TAP was missing |

## Checks

| check | command | result |
|---|---|---|
| lint | `make rtl-lint` (Verilator 5.046, `--lint-only -Wall`) | no warning |
| synthesis | `make rtl-synth` (yosys 0.69 with read_slang, sky130_fd_sc_hd tt 25 °C 1.80 V) | 1094 cells, 249 of them flip-flops, 11471 µm², no latch, no unmapped cell |
| reset test | `make test-reset` (Icarus 13) | `reset_unknowns = 0` |

`rtl-synth` keeps the hierarchy at the read and fails unless the module of every file in
`rtl/` is found under `aboc_logic`. It avoids the kit's `lpflow` and probe cells and writes
`build/logic/aboc_logic.v`. The reset test drives X on `reg_we`, `reg_addr`, `reg_wdata`,
`amp_hi` and `late` with both clocks running (TAP at 61 MHz so that its edges slide past the
logic clock), holds `rst_n` low for 200 ns, then releases it with known inputs and watches for
400 ns more. It counts the output bits that read X or Z at any sample in either part, and fails
to run unless the logic clock has run after the release.

The self-checking bench around the model and the OpenROAD flow are not run yet.
