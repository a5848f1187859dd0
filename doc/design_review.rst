Design review
=============

The plan was reviewed before any circuit was designed, by reading the specification and the
plan and working concrete cases by hand. Each finding below has its failing case, its
severity, the fix taken into the plan (or the reason for none) and the test or run that covers
it. Where the covering part is not built yet, the entry names the part that will bring it and
the case stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-1
     - In fallback an idle core B left at all-on resonates 3 to 8% below 4 GHz while still
       coupled to core A. The two modes split, core A lands at 4.12 to 4.21 GHz at ff_cold and
       no code reaches the band, so the single-core range fails.
     - high
     - Core B's bank goes all-off and a differential switch in ``mode_sw`` shorts its tank,
       which turns core B's winding into a shorted turn. An equal switch that is always off
       sits across core A for symmetry.
     - ``osc`` bench: ``mode_step_pct`` with the short closed, and the single-core range and
       overlap rows at every corner.
   * - DR-2
     - The bank search can end one code past a code misjudged by one count, leaving up to an
       LSB plus 15.6 MHz for the varactor. At ss_hot with a 15 MHz LSB vctrl must reach 1.52 V
       and the loop does not lock, while the count check still passes.
     - high
     - A fine step counts the chosen code for 512 cycles and moves one code when needed. The
       varactor reaches one LSB plus one fine count each way from park at the worst corner. An
       acquisition timeout restarts the search.
     - ``osc`` bench Kvco and range figures give the reach now. The cold-lock and relock rows
       come with the model, and the search cases with the logic bench (pending).
   * - DR-3
     - The CMOS path from tank to pin has about 0.75 ns of delay at ss with a supply
       sensitivity near 1.4/V, so a 10 mV tone adds 10 to 20 ps by itself.
     - high
     - The CML-to-CMOS converter, every TSPC stage and the inner buffer stages run from
       ``vddclk``, a regulated rail that rejects 20 dB from 100 kHz to 50 MHz. Level shifters
       carry fb and TAP back to ``vdd``.
     - ``clkpath`` bench: delay pushing of the ``vddclk`` path and of the final ``vdd`` stage.
       ``rail`` bench: ``psrr_min_db``. The tone rows come with the model (pending).
   * - DR-4
     - At the low end of the loop-gain window (unity gain 1.07 MHz) 10 MHz/V of oscillator
       pushing gives 8.8 ps at a 0.75 MHz tone, over the limit once the delays are added.
     - high
     - Oscillator pushing is held to 5 MHz/V at every corner in both modes, and the tone is
       budgeted at the lowest loop gain.
     - ``osc`` bench: ``push_dual_mhz_v`` and ``push_single_mhz_v`` at every corner.
   * - DR-5
     - Pump current, filter resistor and varactor gain spreads multiply to 3.9x or more, so
       bandwidth and phase margin fail at the extremes.
     - high
     - Icp·R comes from a weak-inversion beta multiplier whose resistor is the filter's type,
       so only absolute temperature is left. The pump has a current setting per mode and the
       varactor is staggered.
     - ``pump`` bench: ``icp_r_v`` at every corner. ``bias`` bench: ``icp_r_v`` on the filter's
       own resistor, row ``budget_icp_r``. Bandwidth and phase margin rows come with the model (pending).
   * - DR-6
     - C2 was sized without the varactor gates, pump output and park switch on vctrl, which
       add 0.3 to 0.6 pF and cut the phase margin to 39 to 48°.
     - high
     - C1/(C2 + C_vctrl) of 20 or more with the zero at a fifth of the bandwidth, counting the
       measured vctrl load.
     - ``pump`` bench: ``cvctrl_pf``. The transistor loop in ``loop`` runs with the real load.
   * - DR-7
     - An amplitude threshold formed as a bias current times a resistor moves by 25%. At
       ss_hot it asks for a 1.63 V swing that a core cannot make at 1.71 V, so calibration
       fails in both modes.
     - high
     - The threshold is a kit-resistor divider of VDD seen through a replica rectifier, near
       0.74·VDD differential peak.
     - ``peak`` bench: ``trip_vpk`` and ``trip_ratio`` at every corner. ``osc`` bench: device
       voltage at the trimmed amplitude.
   * - DR-8
     - A tail trimmed at the search's starting code is wrong after the search, because R_p of a
       fixed-Q coil follows f².
     - medium
     - A second trim runs after the search, before acquisition.
     - Logic bench (pending). ``osc`` bench device voltage at the trimmed amplitude.
   * - DR-9
     - A 256-run oscillator sweep per corner and a 400-device loop need more CPU time than CI
       has.
     - medium
     - The oscillator bench measures only the codes that span the band. The full sweep is a
       make target. The measured loop time decides between the whole transistor loop and the
       two-run form.
     - Wall times of every bench in the CI log, and the loop's wall time in the README.
   * - DR-10
     - Trap at 50 steps a cycle lowers an LC tank's frequency by about 1.3e-3, which makes the
       low range rows optimistic and offsets the model from a loop run at another step.
     - medium
     - Range rows at 200 steps a cycle. Model tables taken at the loop run's step.
     - ``make test-dr10``: an ideal tank at 50 and 200 steps against the trap warping.
       ``osc`` bench: ``f50_vs_200_ppm`` on one oscillator code.

Second review
-------------

These cases were found by reading the plan and the specification. Each was checked against the
design as built, by the shortest run that shows it where the part exists.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R2-1
     - The ``vddclk`` reference filter has a corner under 10 kHz, so its time constant is at
       least 16 µs. When the bank search starts at 8 µs the rail is only part way up, the TSPC
       stages miss edges, TAP reads low and the search ends at a wrong code.
     - high
     - ``reg_clk`` has a ``settle`` input that bypasses the filter resistor with a kit switch
       during reset, so the rail settles within 2 µs. The logic opens it before the search.
     - ``rail`` bench: ``settle_us`` (1.5 to 1.8 µs over the corners) held by the project's
       ``rail_settle`` row, and a planted fault that inverts the bypass and fails that row.
       The model's TAP valid time comes with the model (pending).
   * - R2-2
     - Lock is four count windows within ±1 count and loss is more than 2 counts. A loop
       stuck 10 MHz off at the pump's limit reads 0 or 1 count each window, so it is reported
       locked while it slips cycles.
     - high
     - Lock must also see no up or dn pulse longer than about 1 ns during the windows, and
       repeated long pulses count as loss of lock.
     - Logic and its bench (pending), with a case of a frequency offset at the pump's limit.
   * - R2-3
     - The first search trial at code 32 can put a low-capacitance part in fallback near
       4.8 GHz, above the dividers' guaranteed 4.6 GHz. Missed edges read as a slow
       oscillator and the search runs to the wrong end.
     - high
     - The divider chain must count correctly at the highest search-trial frequency in either
       mode with slow transistors. The model gets the measured divider limit.
     - ``clkpath`` bench: the chain divides by exactly 32 and 64 up to 5.0 GHz, the top of its
       list, at every corner (``divider_high`` row). The codes for 4.0 GHz lie between 17 and
       48 over the corners and modes, so with an LSB near 17 MHz the first trial at code 32 is
       estimated at about 4.3 GHz in the worst case (fallback, ff_cold). The model's divider
       limit comes with the model (pending).
   * - R2-4
     - One bandwidth figure at a single "worst" gain cannot check both the 1 MHz and the
       3 MHz bounds when Kvco moves 1.5x over the lock window.
     - medium
     - The model evaluates both ends of the Kvco window, reports the bandwidth that violates
       a bound or lies proportionally nearest one, and the least phase margin over the window.
     - Model (pending).
   * - R2-5
     - The output buffer runs from ``vddclk``, so the pin swings only to about 0.85·VDD. A
       converter that expects a full-swing CMOS clock loses gate drive and sees a shifted duty
       cycle.
     - medium
     - ``outbuf`` ends with a level shift to ``vdd`` and a final driver on ``vdd``, so the pin
       swings rail to rail. Its delay pushing is counted in the supply-tone budget.
     - ``clkpath`` bench: ``out_swing_pct`` held at 95% of VDD or more by the
       ``output_swing`` row at every corner, and the delay pushing of the final stage, which the
       early readings count against the tone budget.

Review of the first loop
------------------------

The first closed loop was reviewed after it landed, by reading every block, top level and bench,
by reading the oscillator's waveforms and by one longer oscillator run at tt. These findings
change the plan for the oscillator, the pump, the logic, the model and the benches. The
oscillator and pump repairs follow the logic and the model, so several entries still name the
part that will bring them and stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R3-1
     - Oscillator figures were read from 1.4 to 2.65 ns after the kick, before the varactor
       bias (4 ns) and the bank's off-state bias (10 ns) had settled: 4.0131 GHz and 1.296 V
       against 4.0116 GHz and 1.301 V settled at tt.
     - high
     - Every oscillator run lasts until two successive five-cycle windows agree within
       0.5 MHz and 5 mV, and fails otherwise. The slow nodes start from a first run's settled
       values.
     - ``aboc_meas settle`` and its tests in ``make test-meas`` (a decaying envelope that fails
       early and passes late). ``osc`` and ``model`` benches at every corner use the rule.
   * - R3-2
     - The varactor ladder hangs on a copy of the beta multiplier's current, so its top tap
       needs about 1.83 V at ss_hot on a 1.71 V supply and both taps follow VDD.
     - high
     - The ladder and every tank bias hang on a flat reference, top tap at most 1.4 V at
       1.71 V and 125 °C.
     - ``osc`` bench at every corner (schematic): the taps hang on a stack of NMOS diodes fed
       by a mirror of the bias current, and read 0.692 / 1.025 / 1.361 V at tt, 0.677 / 1.015 /
       1.353 V at ss_hot (1.71 V, 125 °C) and 0.705 / 1.036 / 1.370 V at ff_cold; the top tap's
       mirror keeps 0.244, 0.119 and 0.351 V of V_DS beyond saturation.
   * - R3-3
     - Pump figures and the spur were run only at vctrl 0.9 V. At 1.4 V the charge at equal
       phase was −16 fC a cycle, and one mismatch sample reads −41.7 dBc at 0.9 V.
     - high
     - Pump figures and spur at 0.45, 0.9 and 1.35 V, worst printed. Less capacitance on the
       source and sink nodes and a dummy-node buffer that holds over the whole window.
     - ``pump`` bench at every corner: every figure at vctrl 0.45, 0.9 and 1.35 V and at the
       four current settings, worst printed, and the ten mismatch samples at tt on the spur's
       own decks. Run of the schematic (``signoff sim signoff/aboc.toml pump --corner
       CORNER``): spur −64.8, −58.5 and −67.5 dBc dual-core at tt, ss_hot and ff_cold; charge
       at equal phase −1.77 to +0.71, −2.03 to +2.29 and −1.62 to +0.33 fC, missed at 1.35 V
       (row ``pump_q_zero``, pending).
   * - R3-4
     - The trim searched the tail DAC from its top bit, so it tried codes above the one it
       kept (24 against a final 20 at ff_cold), and the device voltage was judged against an
       ideal 0.74·VDD.
     - high
     - The trim ramps up one code at a time and keeps the code below the first trip. Device
       voltage is read at the final code plus one with the real detector deciding the trip.
     - ``aboc_amp_trim`` in the logic. The ``logic`` bench checks in every case that trims that
       each ramp reads 0, 1, ..., m and ends at m − 1. The device-voltage reading at the
       final code plus one, with the peak detector in the deck deciding the trip, is the
       ``osc`` bench's device-voltage row: 1.854, 1.778 and 1.927 V at tt, ss_hot and ff_cold
       (schematic), against 1.95 V.
   * - R3-5
     - The transistor run started about 6 MHz off 4.0 GHz, its count over 320 cycles resolved
       only about ±12 MHz, and at ss_hot and ff_cold no operating point was found.
     - high
     - vctrl preset until the pre-run is within 1 MHz, the count read per reference cycle and
       over ten, and a start from a supply ramp or ``.nodeset`` values at every corner.
     - ``loop`` bench (``benches/model.sh loop``) at every corner. Every transistor run starts
       from ``.ic`` values built from block operating points (oscillator, loop core) and the
       whole loop's ``optran`` state, and pre-runs preset vctrl until within 1 MHz. The run
       proper starts 5 ps ahead of the settling run's lock position and prints ``count_err``,
       ``cycle_count_err``, ``correction_ok`` (pump charge over the first two cycles) and
       ``transistor_pp_ps``. Rows ``lock_corners``, ``lock_count``, ``loop_correction``.
   * - R3-6
     - Supply pushing reads −187 to −258 MHz/V against 5 MHz/V. A 10 mV tone near the loop
       bandwidth then moves the output by tens of ps.
     - high
     - A replica-servoed tail, the flat ladder of R3-2, and every varactor slice coupled
       through MIM and biased away from the tank common mode, each path measured alone.
     - ``osc`` bench rows ``osc_pushing_dual`` and ``osc_pushing_single`` at every corner
       (schematic, CI run of commit 8444381): the worst over twelve tones from 100 kHz to 50 MHz
       is −117.9, −203.3 and −105.8 MHz/V dual-core at tt, ss_hot and ff_cold (−129.9, −221.4
       and −96.6 MHz/V in the fallback); the static sum came from about −200 to about −21 MHz/V at tt, but above the
       servo's bandwidth the tail's output conductance lets its current follow VDD. Missed,
       pending with three recorded attempts. The model's tone rows take it per tone.
   * - R3-7
     - The CML divider and the final output driver sit on ``vdd`` and give 5.5 to 7.9 ps for a
       10 mV tone, a term the tone budget left out.
     - medium
     - CML loads on ``vddclk``, the buffer's taper ahead of its level shift, only the last
       stage on ``vdd``.
     - ``clkpath`` bench at every corner (schematic): the CML divider's loads are on
       ``vddclk``, the buffer's inverters ahead of the level shift too, and only the last
       driver is on ``vdd``. The pin's delay pushing is −44, −57 and −35 ps/V from ``vdd`` and
       −778, −970 and −556 ps/V from ``vddclk`` at tt, ss_hot and ff_cold, which the model
       takes by rail.
   * - R3-8
     - The whole CI run took 58 minutes on a busy machine and 92 core-minutes on an idle one,
       with the logic, model and layout benches still to come.
     - medium
     - The whole run stays under 200 core-minutes, printed per bench. Oscillator runs start
       from settled slow nodes. Sweeps are make targets.
     - Every bench prints its CPU time at exit (``benches/common.sh``, ``tb/run_logic.sh``).
       The README gives the totals of the CI run.
   * - R3-9
     - While the pump is off or parked its source, sink and dummy nodes float. In the settling
       run the sink node starts at 2.5 V and the first pulses move vctrl the wrong way.
     - high
     - The pump holds those nodes at vctrl while parked or off, with its buffer running.
     - ``pump`` bench, start stage, at every corner: ``pump_first.sp`` acquires the pump from
       park and off half way between PFD edges and reads the charge of every reference cycle
       for a 0.5 ns error whose sign alternates, so vctrl stays at one level;
       ``first_charge_err_pct`` (row ``pump_first_charge``, 5% at most) compares the first
       cycle with the settled one: 3.04, 3.68 and 2.78% at tt, ss_hot and ff_cold.
   * - R3-10
     - A series regulator for the oscillator cannot fit in 1.71 V at ss_hot, and ``reg_clk``
       rejects only 21 to 23 dB where 34 dB would be needed.
     - high
     - The tail's gate is servoed so a replica at the tail's own V_DS carries the reference
       current.
     - ``osc`` bench, pushing by path at every corner (schematic): the tail path's static
       figure is −4.1, −7.9 and −8.6 MHz/V dual-core at tt, ss_hot and ff_cold, where the tail
       alone gave most of −200 MHz/V before. Above the servo's bandwidth the tail's current
       follows VDD again (R3-6, pending).
   * - R3-11
     - The jitter rows read ``model.*`` and benches share no results, so a separate noise bench
       could never give them a figure, and a characterisation run in both ``model`` and
       ``loop`` would double their CPU time.
     - high
     - The noise runs are a stage of the model script, which characterises the blocks itself
       in about 10 core-minutes a corner. Run as ``loop``, it measures only what the stand-in
       and the comparison need.
     - ``model`` bench (``benches/model.sh``): characterisation and model at every corner,
       CPU printed. The ``loop`` bench is the same script run as ``benches/model.sh loop``: it
       measures the dual-core tuning at its preset code, the pump, the PFD and the loads (a
       phase-step table) and prints ``model_err_pct`` (row ``model_agreement``). The noise
       stage follows (pending).
   * - R3-12
     - With a 20 µs acquisition timeout and a first window that usually has ``late`` set, lock
       (four clean windows of 4.1 µs) could never be declared before the timeout.
     - high
     - Timeout of eight windows from pump-on. Lock and relock time is the instant after which
       the error stays under 10 ps with lock asserted and no restart.
     - ``TIMEOUT`` register (default 8) in the logic. ``logic`` bench cold-lock cases with the
       tables of every corner. The model's ``cold_lock``, ``relock_single`` and
       ``relock_dual`` rows at every corner.
   * - R3-13
     - Pushing read as a static ±50 mV step cannot see a servo that rejects VDD only inside
       its bandwidth.
     - medium
     - Each path's sensitivity times its own .ac transfer from VDD over 100 kHz to 50 MHz,
       confirmed by one transient tone. The model takes pushing per tone frequency.
     - ``osc`` bench at every corner: each path's static reading times its .ac transfer from
       VDD (100 kHz to 50 MHz, with core A's tail node held at its settled mean while the tank
       swings), summed as complex numbers, and one 10 mV, 10 MHz tone transient: the sum agrees
       within 4.7%, 3.2% and 5.9% at tt, ss_hot and ff_cold (dual-core, schematic, CI run of
       commit 8444381; 33.6% at ff_cold before the oscillator deck's trapezoidal rule was
       damped). The ``model`` bench forms the same sum, and the model table
       carries pushing per tone frequency.
   * - R3-14
     - One step of work for the logic, the model, the corners and every circuit repair would
       leave later steps built on the old oscillator if the pushing repair slipped.
     - medium
     - The oscillator and pump repairs are taken as a step of their own, after the logic and
       the model and before the layout. The bank keeps its ports.
     - The order of the work.
   * - R3-15
     - Enabling the pump collapses its mirror gate from 0.72 to 0.50 V for about 600 ns, so it
       delivers a third of its charge while the loop acquires. A 1 ns step overshoots by 65%
       where the loop's own parameters give 14%.
     - high
     - The pump's currents flow in every state, steered to the dummy branch while parked or
       off, and no enable or setting switches a mirror device's source.
     - ``pump`` bench, start stage, at every corner: ``pump_start.sp`` steps acquire, park,
       leaving park, isel 10 to 11 and 11 to 01, and enable alone with up and dn held on, into
       the real filter and the cores' vctrl load. ``start_settle_ns`` (row
       ``pump_start_settle``, 20 ns at most) is the worst time for either switch current to
       stay within 5% of its final value. The ``loop`` bench prints the settling run's overshoot
       and first zero crossing beside those of the event calculation from its own table
       (``settle_overshoot_pct``, ``model_overshoot_pct``, ``settle_zero_cross_us``,
       ``model_zero_cross_us``) and ``model_err_pct`` (row ``model_agreement``).

Review after the logic, the model and the pump start
----------------------------------------------------

The review after the logic, the model and the pump start read the pump at the loop's own PFD
edges, the rail benches' loads, the calibration sequence against the oscillator's conversion of
swing into frequency, the peak detector's view of the two cores, and the CI run's time. R4-2,
R4-3 and R4-5 change the calibration and come with that work; they stand in ``signoff/pending``
through the rows they name.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R4-1
     - The pump's charge at equal phase with the loop's own PFD edges (3.3, 3.9 and 1.9 fC at tt,
       ss_hot and ff_cold) put the static phase error near −16, −17 and −10 ps, so the model's
       cold-lock and relock rows printed the run length (300 µs).
     - high
     - A trim loop holds the dummy node at vctrl and a servo matches the up and dn currents at the
       output voltage; the source switches are 30 µm and C2 is 0.2 pF; each of ``ref`` and ``fb``
       reaches its flip-flop through four inverters of our own, whose first stage switches early
       on the rising edge, so the level shifter's slower ``fb`` edge no longer delays its flip-
       flop by 11.6 ps. No skew or current imbalance is added to cancel it.
     - ``pump`` bench row ``pump_q_zero`` over vctrl 0.45, 0.9 and 1.35 V, the four settings and
       every corner: −1.77 to +0.71 fC at tt, −2.03 to +2.29 fC at ss_hot and −1.62 to +0.33 fC at
       ff_cold (schematic) (missed at 1.35 V, pending, eight attempts recorded in the pump failure
       notes). ``model`` bench at every corner (CI run of commit 8444381): the charge at the lock point
       with the loop's own edges reads 0.56, 0.46 and 0.15 fC at tt, ss_hot and ff_cold, and the
       cold-lock row reads 51.9, 55.3 and 51.9 µs (relock within 55.3 µs), met. ``loop`` bench:
       the settling run locks at +3.0 ps (tt), −5.0 ps (ss_hot) and +3.1 ps (ff_cold), against
       −21.4, −16.3 and −8.4 ps before.
   * - R4-2
     - The search and the fine step count TAP at the coarse trim taken at code 32, and the final
       trim then changes the amplitude and so the frequency.
     - high
     - The final trim runs before the fine step; the model's frequency follows the trim.
     - Comes with the calibration work (pending: the cold-lock and relock rows are read from a
       model whose frequency has no trim term yet). The ``osc`` bench prints the frequency step of
       one trim code at the 4.0 GHz code: −6.52, −1.81 and −8.88 MHz dual-core at tt, ss_hot and
       ff_cold (schematic, CI run of commit 8444381), more than one fine count at ff_cold
       (pending).
   * - R4-3
     - The coarse trim found at code 32 stays on through every search trial, so at ff_cold the
       first trials swing about 0.2 V more than at the final trim.
     - high
     - The tail steps down one code whenever ``amp_hi`` is set during the search and the fine
       step; device voltage is read at the highest trial.
     - Comes with the calibration work. The ``osc`` bench reads device voltage at the final code
       plus one with the detector in the deck deciding the trip (R3-4): 1.854, 1.778 and 1.926 V
       at tt, ss_hot and ff_cold (schematic), against 1.95 V.
   * - R4-4
     - The rail benches loaded ``vddclk`` with 4 to 6 mA, 13 times the clock path's own current.
     - medium
     - The CML divider's loads moved onto ``vddclk`` and ``reg_clk`` was resized for its current:
       a 5000/1 pass device, a 440 µA bleeder, and 1.8 nF behind 150 Ω beside 200 pF, compensated
       at the idle clock path. The rail benches load the rail with the idle clock path itself
       (light) and with the current it draws at 4.6 GHz (heavy).
     - ``rail`` bench at every corner (schematic): idle load 0.099, 0.146 and 0.089 mA, heavy load
       2.15, 1.83 and 2.43 mA at tt, ss_hot and ff_cold; rejection at the worse load 24.5, 22.1
       and 26.1 dB (20 dB row); settling 1.78, 1.97 and 1.57 µs (2 µs row); dropout margin 0.141,
       0.109 and 0.169 V. The model's rail runs take the same two loads.
   * - R4-5
     - The peak detector watches core A alone, so core B can cross 1.95 V unseen.
     - medium
     - Device voltage of both cores with the 2% offset, or a detector on the larger core.
     - Comes with the calibration work and the coupling bench (pending).
   * - R4-6
     - A whole run took 52.8 minutes and 204 core-minutes of CPU.
     - high
     - The settling run's stand-in is a phase-domain oscillator and divider; the settling and
       transistor runs run side by side with KLU and 20 ns pre-runs; mismatch samples run only the
       decks of their row.
     - The whole CI run of 2026-12-23 on commit 12a1244 took 65.5 minutes on 8 cores and 282
       core-minutes. The oscillator bench then took its tone check from the detector's hold and
       paired its transfers, the model bench stopped its detector and PFD runs early, the pump
       bench dropped repeated decks and the loop bench's pre-runs start at 44 ns. The whole CI
       run on commit 8444381 took 26.1 minutes and 167 core-minutes, and the run on commit 2c209ee
       took 30.9 minutes and 196 core-minutes for the same figures on a slower machine state,
       both above the 150 (open in ``signoff/pending``); CPU by bench in the README. The filter
       fault is judged on the model bench's phase_margin_dual row, rerun at three corners two at
       a time, and the osc, model and loop benches run their independent parts side by side:
       the whole CI run on commit c1d3891 took 113.6 minutes and 700 core-minutes, still open.
   * - R4-7
     - At ss_hot the transistor run started 4.7 ps ahead of the settling run's lock position,
       inside the two runs' difference, so the sign of the first charge said nothing.
     - medium
     - The run starts ahead of the model's lock position by 20 ps, more than the settling run's
       and the whole loop's lock positions differ, and prints both.
     - ``loop`` bench at every corner (CI run of commit 8444381): the run starts 20 ps ahead of
       the model's lock position, which put it 38.5, 27.8 and 26.3 ps ahead of the settling run's
       lock position at tt, ss_hot and ff_cold, where the settling run's and the whole loop's
       lock positions differ by 2.2, 1.7 and 4.2 ps; ``correction_ok`` is 1 at every corner
       (schematic).

Findings after the reviews
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F-1
     - Temperature drift after one calibration takes 4.0 GHz beyond the varactor's reach.
     - low
     - None in the circuit: loss of lock recalibrates. Datasheet and logic note say so.
     - Words only; no run yet.
   * - F-2
     - Mode switch gate line ``onb`` rang to −0.22 V, 2.11 V gate to well, unread by the bench.
     - high
     - 2 pF MIM on each gate line; device voltage read over every device.
     - ``osc`` bench, ``device_voltage_dual``.
