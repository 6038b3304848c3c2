Design review
=============

The plan was reviewed before design work by reviewers who had only the
requirements and the plan. Each row below is a fault that they showed with a
failing case, the fix now in the plan, and the test or run that covers it.
Where a fix is still open, the row says so and the part stands in
``signoff/pending``.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With fc = fref/45 the closed-loop -3 dB point is 1.4 to 1.5 times fc,
       10.3 to 10.5 MHz at a 312.5 MHz reference, over the 10 MHz limit.
     - critical
     - fc = fref/53 (R 4.6 kOhm, C1 36 pF, C2 1.2 pF, Ip 20 uA,
       M·Rvi 78 kOhm·k), 6.5 to 9.0 MHz over both reference ends and the
       passive spread. The loop-gain factor k is measured and held within ±8 %.
     - Model bench (bandwidth at both reference ends, known-answer test of the
       bandwidth routine in tests/test_model.py, and the bench
       ``modulation``, row ``model_modulation``, which checks the sampling
       model against a small reference phase modulation of the behavioural
       loop).
   * - 2
     - Ip·R = 0.125 V gives only ±5.6 % of fine range at gm·Rvi = 4, and the
       top band pair overlaps by 0.6 % with capacitors at +20 %.
     - major
     - Ip·R = 0.092 V, gm·Rvi of 10 or more, VMID at the window centre.
     - Ring bench at every corner: the fine range of every band
       (``fine_min_pct``) and each adjacent overlap (row ``band_overlap``),
       with the search error in row ``hold_margin``.
   * - 3
     - From 20° the ten-cycle drift after 300 ns is 1.5 to 3.0 ps, a 0.1 %
       preset error adds 3 ps, and the run takes 15 to 35 minutes.
     - critical
     - A 20 ns run with the detectors off measures the ring, the preset is
       corrected once, the loop starts 10° off and runs 400 ns, and the bench
       prints its CPU time.
     - Loop bench: the anchor run with the detectors held off places the
       reference, the settling run prints ``lock_drift_ps`` (rows
       ``lock_typical`` and ``lock_corners``) and the bench prints its CPU
       time. ``make loop-corners`` runs the whole 400 ns transistor loop.
       The study with the preset 1.8 mV off was run once on the first loop
       and its target was removed with that loop.
   * - 4
     - In closed loop the monitor count moves by 2 at most, so a 1 % step never
       alarms, and a window opened at reset alarms while LOCK is high.
     - critical
     - HOLD self-test, windows start at LOCK rising or at HOLD, VCTRL leakage
       under 20 nA.
     - Model bench, rows ``monitor_alarm`` and ``monitor_quiet``; logic bench
       cases ``monitor_up``, ``monitor_down``, ``monitor_quiet`` and
       ``hold_rule``.
   * - 5
     - Four decisions from band 8 never reach band 0, and a stopped divider
       reads as lock.
     - major
     - A fifth count, LOCK needs the last count within 64 ± 2, CAL_FAIL on a
       count below 32 or an end band more than 5 % off.
     - Logic bench cases ``band0_only``, ``band15_only`` and
       ``stopped_oscillator``.
   * - 6
     - The detector gain is Ip/π only within ±td; one slope fitted to ±100 ps
       gives 0.61·Ip/π and a model bandwidth of 4.75 MHz.
     - major
     - The plan states both slopes, and the model's detector is the gate
       logic with Ip and td fitted separately.
     - ``make pdvi-skew``: the pdvi bench sweeps the skew from -300 to 300 ps at
       VCTRL 0.20, 0.325 and 0.45 V and prints both slopes and td.
   * - 7
     - The quadrature budget summed exactly to 4°, and a 0.3 ps buffer sigma
       alone gives about 2°.
     - major
     - Buffer delay sigma 0.15 ps or less, budgets as sigmas, expected worst
       case 3.0°.
     - Quadrature bench, which prints the worst case with mismatch on the
       ring alone and on the buffers alone over the same seeds.
   * - 8
     - ringsrc flicker (about -85 dBc/Hz at 1 MHz) and VMID noise were left out
       of the jitter budget.
     - major
     - Ring and ringsrc share 2.0 ps, VMID is filtered and budgeted at 0.5 ps,
       2.2 ps RSS in total.
     - Model bench: .noise of ringsrc, bias and VMID in the jitter estimate,
       each share printed, and row ``ringsrc_noise``.
   * - 9
     - The range rows assumed frequency falls as VCTRL rises, so the loop could
       be closed with positive feedback.
     - major
     - The plan states that frequency rises with VCTRL and that a lagging
       divider opens UP.
     - Ring and loop benches print ``df_dvctrl_sign``; the loop bench's row
       ``correction_sign`` needs VCTRL to rise while a lagging divider is
       pulled in.

Second review of the plan
-------------------------

A second reading of the plan and the specification gave three more cases.
Each was checked with the shortest run that could show it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 10
     - A part that locks at -40 °C and warms to 125 °C keeps its band. After
       the band search's worst error (half a band step and one count) only
       about 1.7 % of the fine range is left for drift, and no row starts and
       ends at different temperatures. At typical process, band 5 and VCTRL
       0.325 V run at 4.740 GHz at -40 °C and 5.496 GHz at 125 °C, a drift
       of 14.8 %, so lock would be lost while the part warms.
     - critical
     - Still open. The coarse current of the bias block rises with
       temperature and must be compensated (and the fine range sized for the
       remaining drift plus the search error), which moves Ip·R, the filter
       and the noise budget.
     - Own row ``temperature_drift`` (at most 1.7 %) on the ring bench, with
       the hold ledger in row ``hold_margin`` (findings 13 and 18).
   * - 11
     - Bandwidth and margin rest on the detector gain at lock, Ip/π, which
       holds only if both td windows open fully. A slope of 0.6 of 2·Ip/T at
       zero error puts the bandwidth at 4 to 5.5 MHz, and neither the model
       (which takes only Ip and td) nor the agreement run (dominated by
       errors far outside ±td) would show it.
     - major
     - The pdvi bench fits the slope within ±td/2 from points 3 ps apart and
       prints its ratio to the outer slope (2.0 when the windows open fully).
       The model must take Kpd from that slope, not from Ip/π.
     - Model bench: ``kpd_ua_per_rad`` from the slope within ±td/2 sets the
       bandwidth and margin rows. ``make pdvi-skew`` prints both slopes.
   * - 12
     - HOLD conflicts with loss-of-lock recovery. An alarm under HOLD restarts
       closure, which HOLD keeps open, so LOCK can rise on an open loop, and
       clearing HOLD leaves an arbitrary phase.
     - major
     - Under HOLD, LOCK is held low and an alarm sets only ALARM, with no
       recovery. When HOLD clears, the sequencer enters closure without
       counting a failure or setting LOL_STICKY.
     - Logic bench case ``hold_rule``.

Review of the first closed loop
-------------------------------

The first transistor loop was read as at a design review, and the shortest run
that could show each case was simulated. The plan now carries each fix. The
last column names the bench and row that judge it at every corner.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - At tt, band 5 and VCTRL 0.325 V the ring ran at 4.744 GHz at -40 °C
       and 5.497 GHz at 125 °C, and a supply move from 0.700 to 0.735 V took
       it from 4.999 to 5.224 GHz. At the fast process with fast passives and
       125 °C, band 15 at 0.20 V could not reach down to 4.0 GHz.
     - critical
     - The coarse current is the difference of two threshold flavours over a
       resistor, with a fin ratio set against the ring's own temperature
       coefficient and cascodes that keep the supply out of it. The bank is
       re-centred on the new current.
     - Ring bench, rows ``temperature_drift``, ``range_low_extremes`` and
       ``range_high_extremes``.
   * - 14
     - .noise of IRING at ss gave 485 pA/√Hz at 1 MHz, -71 dBc/Hz at 5 GHz,
       about 7 ps of jitter from ringsrc and bias alone.
     - critical
     - The coarse gate line is filtered at about 13 kHz and drives two thirds
       of IRING from one long device. The fine path carries the rest.
     - Model bench, row ``ringsrc_noise``, and the jitter budget by source.
   * - 15
     - With the even taps started at 0.40 V and the odd ones at 0 the ring
       stayed stopped at every corner.
     - major
     - Feed-forward inverters leave the ring no static solution.
     - Ring bench, row ``ring_start`` (four starts at every corner).
   * - 16
     - The spur figures of the first loop (-77.0 and -114.1 dBc) came from
       ripple below the simulator's resolution.
     - major
     - The loop bench prints the larger of the measured spur and the spur
       that the run's tolerance allows (reltol times VCTRL plus vntol), so
       ``ref_spur_dbc`` is an upper bound.
     - Loop bench, row ``reference_spur``.
   * - 17
     - The 400 ns transistor loop took 30 to 110 CPU-minutes a corner, and
       whether the fast corner finished inside the bench's limit decided the
       verdict.
     - major
     - The loop bench uses the two-run fallback at every corner, with every
       run's length set by counts of cycles. The whole loop stays as
       ``make loop-corners``.
     - Loop bench, rows ``lock_corners``, ``count_error`` and
       ``correction_sign``, and the CPU time that it prints.
   * - 18
     - Of ±8 % of fine range, the search error (6.3 to 7.0 %) and the drift
       left nothing, so a part searched cold lost lock when hot.
     - critical
     - Ip of 13 µA for about ±12 %, the last two search codes counted over
       64 cycles, leakage into VCTRL under 14 nA.
     - Ring bench, row ``hold_margin``. Logic bench cases. Model bench prints
       the detector leakage.
   * - 19
     - A slowly filtered coarse current was 11 to 19 % short of its final
       value when the search started, and the preset left VCTRL 17 mV off.
     - critical
     - SETTLE, high during the Bias step, shorts the coarse and VMID filter
       resistors. Two preset switches pull VCTRL and the C1 node to VMID.
     - Ring bench, row ``bias_settle``.
   * - 20
     - The fallback's handover error alone would put the agreement figure
       near 73 %.
     - major
     - The model's run starts from the transistor run's own state at the
       step, and both trajectories are taken less the same pre-step mean.
     - Loop bench, row ``model_agreement``.
   * - 21
     - A fast, hot part whose band 15 just reaches 3.88 GHz counted 68 or 69
       at band 15 and set CAL_FAIL under a fixed 5 % rule.
     - major
     - At the end bands CAL_FAIL comes only when the count lies further off
       than the least fine range less 1 % (``EndBandLimit``).
     - Logic bench cases ``band0_inside``, ``band0_outside``,
       ``band15_inside`` and ``band15_outside``.
   * - 22
     - A 20 mV supply step in lock threw the divider 841 ps ahead, beyond the
       detector's range.
     - critical
     - The coarse reference of finding 13.
     - Model bench, row ``supply_step``, from the pushing that it measures.

Review of the repaired design
-----------------------------

The repaired blocks, the logic and the two-run loop bench were read against
the specification and the plan by a reviewer who had only those and a
summary of the changes, and who worked each case by arithmetic. Two more
cases came from building the logic and the model. Each row names its
failing case as found, what was done, and what covers it now.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 23
     - The rule that sets CAL_FAIL on a count below half its target also
       judges the first count, at band 8. With a bank of 2.7:1 and a part
       whose band 0 runs 6 % slow, band 8 counts 31.8 against 32, so a good
       part fails. The bank now spans 2.64 to 2.86:1 at mid control.
     - major
     - The half-target floor now applies only to the last two search counts
       and the lock counts; the first three decisions fail only below 8
       counts, which still catches a stopped oscillator at once.
     - Logic bench case ``wide_bank_first_count`` (a 2.7:1 bank whose band 0
       runs 6 % slow), which set CAL_FAIL at band 8 before the change, and
       ``stopped_oscillator``.
   * - 24
     - With Ip at 13.4 µA the measured fine gain (1.27 times the plan's) and
       detector slope near lock (1.19 Ip/π) put the bandwidth at 11.06 MHz at
       a 312.5 MHz reference.
     - critical
     - Ip lowered to about 10.7 µA by the replica's diode (fc stays near
       fref/53); tt now gives 7.24 to 8.79 MHz.
     - Model bench, rows ``bandwidth_low`` and ``bandwidth_high``.
   * - 25
     - The loop-gain factor does not track over process. Fine range times
       IRING is 0.55 mA at tt, 0.33 at ss and 0.80 at ff, so the bandwidth
       would span about 3:1 over the corners against the 1.67:1 that the
       rows allow. The model measures less (5.37 to 8.79 MHz), but ss misses
       6 MHz at a 250 MHz reference.
     - critical
     - Most of the loss is temperature (ss is the hot corner). The
       replica's diode mixes lvt and slvt fins, so Ip/IRING rises 10 % at
       125 °C and falls 7 % at -40 °C, and Kvco·Ip·R at tt holds within 3 %
       from -40 to 125 °C. With the drift repair of bias as well, the model
       bench gives 7.34 to 9.22, 6.22 to 7.83 and 7.15 to 8.55 MHz at tt, ss
       and ff. The process part (ss and ff about
       10 % below tt at equal temperature) is not tracked, so the margin at
       ss is 3.7 %.
     - Model bench, rows ``bandwidth_low`` and ``bandwidth_high``;
       ``tests/test_ringsrc_replica.py`` checks the tilt at tt;
       ``make loop-gain`` prints the factors over temperature.
   * - 26
     - The hold ledger at ss is thin: least fine range 10.0 %, search error
       6.6 %, drift 2.0 % and 1 % leave 0.21 %, and the coarse current is
       still 0.96 % short of settled when the search starts, which biases the
       search by about 0.4 % and is not in the ledger.
     - critical
     - The ledger row is met at 0.21 %. The Bias-step settling at ss is open
       (``bias_settle``). Counting the coarse residual in the ledger is not
       done.
     - Ring bench, rows ``hold_margin`` and ``bias_settle``.
   * - 27
     - ringsrc and bias give -85 dBc/Hz at 1 MHz against -90, and with the
       lower bandwidth at ss their jitter share grows toward 3 ps.
     - major
     - Open. The fine path's thermal noise dominates; -90 needs about three
       times the follower current.
     - Model bench, rows ``ringsrc_noise`` and ``jitter`` (the estimate at
       ss with the ss bandwidth).
   * - 28
     - If an alarm under HOLD counts as loss of lock, the +1 % self-test
       restarts closure with the loop open, and a HOLD written during the
       search could let LOCK rise on an open loop.
     - major
     - None needed. The logic holds LOCK low under HOLD, lets an alarm set
       only ALARM, and enters closure on release without counting a failure
       (finding 12).
     - Logic bench cases ``hold_rule``, ``monitor_up`` and ``monitor_down``.
   * - 29
     - A settling run of 48 cycles (0.93 of R·C1) leaves a drift near the
       2 ps row at ss, so the run has not shown that the loop settled.
     - major
     - The settling run is 80 cycles (1.5 times R·C1).
     - Loop bench, rows ``lock_typical`` and ``lock_corners``.
   * - 30
     - Ten reference cycles hold 160 CK0 edges for any divider modulus, so
       the count shows the loop's frequency but not the division.
     - minor
     - The transistor run also counts divider-clock edges in each of the ten
       I periods in lock; 16 in every period at tt
       (``signoff sim signoff/lipsq.toml loop --corner tt``).
     - Loop bench, own row ``division_error``.
   * - 31
     - Lock time at ss with the lower Ip: a 7 % search error needs 3.0 pC at
       about a quarter of Ip, 313 to 376 cycles against the 300 planned.
     - risk
     - None yet; the case is run.
     - Model bench, row ``lock_time``, at ss.
   * - 32
     - At the ff Kvco, 0.3 % over two monitor windows allows 9.1 nA of
       leakage, not 14, and the preset switches were left out of the tally.
     - risk
     - Measured: pdvi and fd 3.8 nA and the preset switches 2.7 nA at ff and
       125 °C, 6.5 nA in all.
     - Model bench prints the detector leakage at the corner's temperature,
       ``make pdvi-skew`` at 125 °C. The preset switches' figure comes from
       ``make current-path`` and is in no row.

Review of the bandwidth repair
------------------------------

The temperature law of the detector current, the band search's first
decisions, the loop bench's ring offset, the model's check against the
behavioural loop and the shortened benches were read by a reviewer who had
the specification, the plan and a summary of the changes with their
figures, and who worked each case by arithmetic without running anything.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 33
     - The model's own check against the behavioural loop reads 3.7 % high
       at 250 MHz and 2.0 % low at 312.5 MHz. Applied to the corners, ss at
       250 MHz is 6.20 × 5.90/6.12 = 5.98 MHz and tt at 312.5 MHz 9.94 MHz,
       so the rows' 6 to 10 MHz hold by less than the model's error. The
       spread over corners (1.57) leaves about 6 % for process, temperature
       and every error once the reference ratio (1.25) is taken out.
     - critical
     - Open. The sign of the error changes between the references, though
       fc/fref is the same at both, so a parameter differs between the two
       loops; it is not found yet. The untracked process part of k (detector
       slope 1.06 to 1.18, d ln f/d ln IRING 0.58 to 0.69) is the fix that
       would widen the margins.
     - Bench ``modulation``, row ``model_modulation``; listed in
       ``signoff/pending`` as ``bandwidth_margin``.
   * - 34
     - Ip mismatch: a 4-fin detector unit has 7.5 mV of threshold sigma,
       about 3 % of Kpd at 1σ, more than the 3.3 % margin at ss; a 1σ part
       at ss and 250 MHz gives about 6.0 MHz, a 2σ part about 5.8 MHz.
     - major
     - Open. A seeded mismatch run of the detector units and the replica
       belongs in the bandwidth ledger; larger units in strong inversion
       would shrink it.
     - Listed in ``signoff/pending`` as ``bandwidth_margin``.
   * - 35
     - The bandwidth is taken at the lock point only. A part searched at one
       temperature end and held at the other locks near VCTRL 0.215 or
       0.435 V at ss, where the 4.6 % spread of Ip would give about 5.9 MHz.
     - major
     - Open. Bandwidth and margin at the ledger's extreme lock points are
       not computed yet.
     - Listed in ``signoff/pending`` as ``bandwidth_margin``.
   * - 36
     - The check against the behavioural loop runs once, at the plan's
       values and nominal passives, not at each corner's fit, and its 10 %
       row is three times the bandwidth margin.
     - major
     - Open. Running the tone sweep at each corner's fitted values, with the
       same parameters in both loops, is the fix.
     - Listed in ``signoff/pending`` as ``bandwidth_margin``.
   * - 37
     - A ring offset fitted to the pre-step errors trades off against any
       error of Kvco or Kpd, and turned the ff agreement from 25.0 % to
       11.2 % with the model unchanged.
     - major
     - Done. The offset now comes from the anchor run, where the detectors
       are held off, at the handover VCTRL, so it is measured open-loop and
       owes nothing to the model. On the clean-clone sign-off's runs it gives
       3.48, 0.34 and 4.46 MHz and agreement of 6.9, 11.5 and 19.6 % at tt,
       ss and ff. The fitted offset is no longer computed.
     - Loop bench, row ``model_agreement``.
   * - 38
     - The temperature law was checked at the corners and at four crossings
       only. tt peaks inside the range (9.73 MHz at 25 °C, 9.14 on the chord
       between its ends), ff rises from 8.58 to 9.60 MHz from -40 to
       125 °C, and the fast, hot, low-supply crossing was not run.
     - major
     - Open. The crossings of the specification's ranges are the next work
       on the corners.
     - Listed in ``signoff/pending`` as ``corner_crossings``.
   * - 39
     - The end-band rule allowed 12 counts of 128 (9.4 %), but the least
       fine range less 1 % is now 8.79 %, 11.25 counts.
     - minor
     - ``EndBandLimit`` is now 11.
     - Logic bench cases ``band0_inside``, ``band0_outside``,
       ``band15_inside`` and ``band15_outside``.
   * - 40
     - Four cycles at a 2 ps step could stack 0.24 % of error in the hold
       ledger, against a 0.21 % margin at ss.
     - risk
     - The step and count changes moved every band alike (about -0.10 %),
       and the ledger's hold margin by at most 0.04 points at tt, ss and ff
       against runs of the earlier code.
     - Ring bench, row ``hold_margin``.
   * - 41
     - One long co-simulated run now holds both monitor steps; an alarm under
       HOLD that counted as loss of lock would rerun the search in the middle
       of it, and no quiet window follows the release of HOLD.
     - minor
     - None needed for the rule: an alarm under HOLD sets only ALARM. Quiet
       windows after HOLD is released are not run.
     - Logic bench cases ``hold_rule``, ``monitor_up``, ``monitor_down`` and
       ``monitor_quiet``.
   * - 42
     - The divider count was shown at tt only, and the jitter was not given
       after the change.
     - minor
     - Both are printed at every corner by the sign-off run.
     - Loop bench, row ``division_error``; model bench, rows ``jitter`` and
       ``jitter_every_corner``.

Layout stand-in and crossings
-----------------------------

No analog block of Lipsq is drawn on this kit, so there is no extracted
netlist. What stands in for layout is the wire estimate: each of the 191
local nets of the block netlists carries 0.15 fF times the parameter
``wire``, which ``make check-wires`` checks in CI (the planted fault
``ring_tap_wire`` removes one tap's load and must fail it), and every row is
run again with every wire load doubled (``make wire-doubling``). The
crossings of process, temperature, supply and passives that the
specification's ranges allow were run once with each block's shortest bench
(``make crossings`` and ``make dividers``). The cases below came from those
runs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - 43
     - With every wire load doubled, the detector's delay td rose from 19.0
       to 24.9 ps at ss, because two 2-fin inverters per path drove mostly
       wire estimate. Kpd fell from 3.84 to 3.68 µA/rad and bandwidth_low at
       ss to 5.93 MHz against 6.
     - major
     - Each td chain is now a 4-fin stage driving an 8-fin stage, which
       drives the window gate and a 4-fin gate load, so gate load sets td
       (13.4 ps at tt, 15.7 ps with wires doubled). bandwidth_low at ss is
       6.59 MHz at wire 1 and 6.37 at wire 2; bandwidth_high at tt is 9.51.
     - ``make wire-doubling``; model bench, rows ``bandwidth_low`` and
       ``bandwidth_high``.
   * - 44
     - At ff_hot the Bias step ended 3.73 % from the settled coarse current
       (1.04 % at ff_hot_low), because the p-channel boost switch, with no
       gate drive while off, leaked about 2 µA into the coarse diode node at
       125 °C. The same leak had given IRING part of its rise with
       temperature.
     - major
     - n-channel boost switch only, a 640-fin sink switch with the sink at
       exactly 80 copies, and an off-state p-channel device into Rref for the
       tilt. bias_settle is 0.01 to 0.15 % at tt, ss, ff, ss_cold, ff_hot,
       ff_hot_low and ff_slow_passives, and the drift row is met at every
       corner.
     - Ring bench, row ``bias_settle``; ``make crossings``.
   * - 45
     - After that change the operating point of two runs at -40 °C
       (ff_slow_passives ring band 0 at 0.665 V, ss_cold quadrature band
       search) met a NaN in the device model under gmin stepping; any small
       change of the deck, 1 GOhm shunts or KLU found it.
     - minor
     - The ring and quadrature benches now rerun such a run with 1 GOhm
       shunts. The sign-off corners do not need it.
     - ``make crossings``; tests of the shunted decks.
   * - 46
     - At ss_fast_passives (slow transistors, 125 °C, 0.665 V, passives at
       0.8) the coarse current, set by the threshold step over Rref, is 25 %
       higher, the ring sits at 0.44 to 0.45 V and ringsrc has about 0.22 V
       left. The drift is 3.71 %, the hold margin -5.51 %, the Bias step
       ends 0.79 % short, and the model's bandwidth and supply step miss
       (bandwidth 5.66 MHz against 6, supply step 76.8° against 45°).
     - critical
     - Open. It needs a coarse reference that does not scale with the
       absolute resistor value, or more headroom for ringsrc, which changes
       the plan and gets its own review.
     - Listed in ``signoff/pending`` as ``crossing_ss_fast_passives``.
   * - 47
     - At ff_slow_passives the model's peak phase error for a 20 mV supply
       step is 49.1° against 45°, with a pushing of -2.40 GHz/V (ff: -1.30).
     - major
     - Open.
     - Listed in ``signoff/pending`` as ``crossing_ff_slow_passives``.
   * - 48
     - The least fine range is under the plan's 12 % at ss (9.0 %), at the
       fast, hot crossings (9.2 and 10.7 %) and at ss_fast_passives (7.3 %).
     - minor
     - None beyond the hold ledger, which subtracts the search error and the
       drift from the least fine range and stays positive at every corner and
       crossing but ss_fast_passives.
     - Ring bench, row ``hold_margin``; ``make crossings``.

Review of the corners
---------------------

The loop signed off at tt, ss and ff was read again as at a design review,
with short runs of single blocks, DC mismatch runs of the bias, an Icarus
testbench of the logic and a reading of every figure's code. The rows below
are those of the logic, the model, the benches and the records. Rows 50 to
55 and 65 to 67, which concern the coarse reference, the detector replica and
the loop gain over the spread of parts, are open and stand in
``signoff/pending``. The rows that row 49 asks for are judged, and the coarse
reference that must meet them is still open. Every logic case named in the last column passes on the
repaired logic, and the Icarus cases that test a fix (``manual_band_write``
and the four ``reference_gap_*`` cases) fail on the first logic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 49
     - DC at tt with the ring as a 38 Ohm load and 15 mV/√nfin on every
       device of bias. One sigma on the 8-fin diode Nnr1 moved IRING by
       -15.6 %, and 100 seeds spread IRING by 22.9 % sigma at tt (24.6 % at
       ss, 28.0 % fast and hot) and its tilt from -40 to 125 °C by 8.4 %.
       Eleven seeds at tt drifted 1.25 to 12.3 % against 1.7 %, and over 20
       seeds the Bias step ended 10.5 % sigma from the settled current,
       because the 80 boost copies do not carry the offsets of the diodes
       that hold the gate line afterwards. The ring bench judged range,
       overlap, drift, hold and the Bias step on a part without offsets.
     - critical
     - The coarse reference is a self-biased VGS/R loop (Oscillator core,
       section Coarse reference). Only its reference device (1200 fins at
       l = 320 nm), Nm1 and Nm1's feed reach IRING, and the boost legs sit
       inside the loop, so the gate line settles on the same devices before
       and after the Bias step.
     - Ring bench over 20 fixed seeds of bias and ringsrc, rows
       ``range_low``, ``range_high``, ``band_overlap``,
       ``range_low_extremes``, ``range_high_extremes``,
       ``temperature_drift``, ``hold_margin`` and ``bias_settle`` at the mean
       less or plus three sample sigmas, and rows ``iring_sigma`` and
       ``tilt_sigma``. The range, overlap, Bias-step and iring_sigma rows
       are met at tt, ss and ff; the drift at ff, the hold margin at ss and
       tilt_sigma miss and stand in ``signoff/pending``.
   * - 50
     - DC at tt with ringsrc's offsets only over 20 seeds: the PMOS unit on
       IPB spread 17.0 % sigma of IRING/M and the NMOS unit on INB 7.7 %, so
       with pdvi's own units the bandwidth spreads 9 to 11 % sigma against
       margins of 9.8 % (ss, low) and 4.9 % (tt, high).
     - high
     - Partly mended. The replica is three times and the IPB diode with its
       sink twelve times the first design's, which leaves 3.0 % (INB) and
       5.9 % (IPB) sigma at tt. The 1.5 % budget needs a change of the
       detector's own units as well.
     - Not built yet: Kpd over 20 seeds in the model bench
       (``detector_mismatch`` in ``signoff/pending``). The DC figures come
       from exploration runs outside the benches.
   * - 51
     - Slow process, fast passives, 125 °C, 0.665 V: the coarse current rose
       to 4.18 mA with the resistor, VRING to 0.438 V, and the bias cascodes
       and ringsrc's output devices ran out of drain voltage (drift 3.71 %,
       hold margin -5.51 %, bandwidth 5.66 MHz, supply step 76.8°).
     - high
     - Open. ringsrc's VCTRL-side tail now keeps 0.18 V there against
       0.15 V of saturation, but the coarse copy and the fine mirror's
       output still have 0.227 V against 0.31 V. The self-biased reference
       raises the current there further, to 6.0 mA of IRING at VMID
       (row 87), so the headroom of ringsrc is what remains.
     - ``make crossings`` at slow process with fast passives, rerun with
       the self-biased reference: the Bias step (0.23 %) and the supply step
       (22.8°) are met there, and the band overlap, hold margin, drift and
       bandwidth still miss (``crossing_ss_fast_passives`` in
       ``signoff/pending``).
   * - 52
     - The ringsrc output devices left IRING moving +92 to +223 %/V of
       supply with VMID held, and the VMID divider cancelled it only near
       tt. Open-loop steps of 20 mV gave a fast change of the opposite sign
       to the static pushing at tt.
     - medium
     - Open. VMID stays the divider of VDD (row 78).
     - Not built yet (``supply_pushing`` in ``signoff/pending``).
   * - 53
     - ss, band 0: 3.28 and 2.79 GHz/V at VCTRL 0.20 and 0.45 V against 4.17
       in the middle, because the tails left saturation, so a loop near a
       window end after warming ran at about 4.5 to 5 MHz.
     - high
     - Partly mended. ringsrc's VCTRL-side tail runs in weak inversion on
       its own diode, and its fine gain at 0.20 and 0.45 V is now 0.93 and
       0.95 of the centre value at tt, 0.94 and 0.86 at ss and 0.86 and
       0.99 at ff (DC, VRING held). The ends at ss and ff still lose 14 %.
     - ``tests/test_ringsrc_replica.py`` holds the tt ends within 10 %. The
       bandwidth rows over the hold range are not built yet
       (``loop_gain_window`` in ``signoff/pending``).
   * - 54
     - The hot tilt of bias came from a 104-fin p-channel device held off
       and two sram diodes below threshold, whose spread the models do not
       bound.
     - medium
     - The tilt comes from the density of Nm1 in moderate inversion, and no
       device of bias is off or below threshold in normal operation.
     - Ring bench ``tilt_sigma`` and ``temperature_drift`` over 20 seeds.
       tilt_sigma misses by ringsrc's own share, and the drift misses at
       ff, both listed in ``signoff/pending``.
   * - 55
     - .noise of IRING at tt gave about -86 dBc/Hz at 1 MHz, nearly all
       channel noise of the VMID-side path that the 6x fine mirror
       multiplied.
     - medium
     - ringsrc's fine mirror gains 2 on long channels, with Rvi at
       267.7 Ohm and three to ten times the fins on the VMID-side path, for
       2.0 mW of its own at tt. The model bench gives -89.4 dBc/Hz at tt,
       -89.8 at ss and -87.9 at ff. At ff the coarse filter resistor of
       bias is 40 % of what remains.
     - Model bench ``ringsrc_noise``, still missed and listed in
       ``signoff/pending``.
   * - 56
     - With the reference stopped for 20 µs in lock, LOCK stayed high and
       ALARM low while VCTRL ran to the window's end. After a gap of 29.7 µs
       the 14-bit window count wrapped to about 514, the monitor read a
       stopped oscillator and CAL_FAIL rose for good.
     - major
     - A watchdog in the DIV8 domain sees the reference's toggle through two
       flops and, after 8 quiet DIV8 cycles, lowers LOCK, PD_EN and FD_EN at
       once, so VCTRL stays on the filter capacitors. When the reference
       returns, the sequencer starts again from the Bias step without
       counting a failure and sets LOL_STICKY if it was in lock. A gap
       restarts the lock and monitor windows, and a stopped oscillator is
       judged from the DIV8 domain's echo of a per-window toggle.
     - Logic bench cases ``reference_stop_high_2us`` and
       ``reference_stop_low_2us`` in the behavioural loop (LOCK falls 12 and
       11 DIV8 cycles after the last reference edge, relock at band 7
       without CAL_FAIL), the Icarus cases ``reference_gap_high_20us``,
       ``reference_gap_high_29p7us``, ``reference_gap_low_20us`` and
       ``reference_gap_low_29p7us`` (relock and two monitor windows without
       CAL_FAIL or ALARM), and the planted fault ``logic_watchdog``.
   * - 57
     - OOR, set by fd's flop on the buffered reference, was sampled by one
       flop on REFCLK that fed the state, the failure count, the timer and
       the sticky flag.
     - moderate
     - Two synchroniser flops on OOR. The flow's constraints must still name
       OOR and the Gray crossing.
     - Logic bench cases ``phase_jump``, ``two_losses``, ``three_losses``
       and ``loss_count_clears``. The flow's timing report is not built yet.
   * - 58
     - The logic bench had no case for a reset, a register write or a
       stopped oscillator during the search, for repeated losses of lock, or
       for monitor steps near the 0.5 % threshold. CTRL = 0x0D written during
       the search closed at band 4, where the search stood, not at BAND_SET.
     - moderate
     - MANUAL_BAND during the search loads BAND_SET and closes there. HOLD
       during the search ends the search in HOLD. RESTART and ENABLE low
       keep their usual meaning, and a reset acts at once.
     - Logic bench cases ``manual_during_search``, ``manual_band_write``,
       ``manual_band_lock``, ``restart_during_search``,
       ``enable_low_during_search``, ``hold_during_search``,
       ``reset_during_search``, ``reset_during_closure``,
       ``stopped_search_step3``, ``stopped_under_hold``, ``alarm_in_lock``,
       ``monitor_up_0p4``, ``monitor_down_0p4``, ``monitor_up_0p6`` and
       ``monitor_down_0p6``. The Icarus reset test runs DIV8 on a period
       unrelated to the reference.
   * - 59
     - Bandwidth and margin took the measured near-lock gain (4.53 µA/rad at
       tt), but the behavioural loop behind lock time and the monitor, and
       the trajectory behind the supply step and the agreement, ran the
       detector as plain gates with Ip and td. In theory that is Ip/π
       (3.72 µA/rad at tt), and on the deck's 20 ps clock edges it was
       3.14, 3.09 and 3.15 µA/rad at tt, ss and ff. The behavioural loop
       also started VCTRL at 0.325 V, while VMID measured 0.3251, 0.3081 and
       0.3421 V.
     - moderate
     - The time-domain detector's gates are fitted to the measured gain and
       td: a shorter gate delay and an inner pair of windows near lock. The
       behavioural loop fits its own gates on its edge shape and runs 3 ps
       edges in the model bench, so it runs 4.53, 4.06 and 4.83 µA/rad. The
       lock-time run starts from the model bench's own operating point of
       bias and its own run of the Bias step (preset error and coarse-current
       error, the latter as an oscillator offset through d ln f/d ln IRING).
     - tests/test_detector_gates.py (gain equal to the measured Kpd, a gain
       off by two fails, the deck's gate lines in ngspice); model bench, rows
       ``lock_time``, ``monitor_alarm``, ``monitor_quiet``, ``supply_step``,
       and loop bench, row ``model_agreement``.
   * - 60
     - The jitter estimate held the dividers and buffers at 0.3 ps each as
       plan values, a fixed -150 dBc/Hz reference floor, td = 15 ps against
       17.6 ps measured at ss and a 300 MHz ring-current pole. Divider noise
       was added unshaped at the output, and refbuf and supply noise were
       absent.
     - moderate
     - Every share that is not simulated carries ``allowance`` in its name.
       The dividers' allowance is white edge jitter of I at the detector,
       shaped like the reference. refbuf is simulated at its switching point
       and shaped like the reference. td and the ring-current pole are the
       measured ones. Beside ``jitter_rms_ps`` the bench prints the jitter
       with a white supply noise of 10 nV/√Hz through the measured pushing.
     - Model bench, each share printed; tests/test_noise.py and
       tests/test_jitter.py.
   * - 61
     - The hold ledger took the largest move from the corner's own point, so
       a part searched at -40 °C and 0.665 V and run at 125 °C and 0.735 V
       was not judged (ss margin 0.31 % against 0.74 %).
     - minor
     - For each seed the ledger takes the span, the largest frequency ratio
       between any two of the four temperature and supply ends and the
       corner's own point, at the band for 5.0 GHz and VMID. The span enters
       at the mean plus three sample sigmas over the seeds.
     - Ring bench, row ``hold_margin`` (``hold_span_pct`` printed, and
       ``hold_span_nominal_pct`` for the part without offsets).
   * - 62
     - lipsq/spice.py kept the outputs of ngspice runs in build/cache, keyed
       by the deck's content, so the loop bench read the ring and detector
       runs that the model bench had written, and the fault copies read the
       main run's. The logic, model and modulation benches loaded one shared
       Verilator build.
     - major
     - No result cache. Every bench runs its own decks in its own folder.
       ``make logic-library`` builds the co-simulated logic before the
       sign-off, as the Verilog-A models are built, and each bench refuses a
       library older than its sources. A planted logic fault rebuilds it in
       its copy.
     - tests/test_logic.py (a missing or stale library fails), and the
       clean-clone runs' CPU figures in the datasheet.
   * - 63
     - The clean-clone run took 68 minutes and 218.5 CPU-minutes on 8 cores,
       so a machine with 2 cores would need over 110 minutes against CI's 120.
       The settling run cost 3.7 s of CPU a simulated nanosecond with no
       transistor ring and the transistor run 11 s.
     - critical
     - See row 69.
     - See row 69.
   * - 64
     - Records that were not true: the pending line and README gave 61
       minutes and 203 CPU-minutes against 60, the modulation bench judged
       its own row, tests skipped without Icarus or Verilator, .ci/run
       installed none of its apt packages, the README did not call the spur
       figures bounds, the oscillator notes described the first oscillator in
       the present tense, early review rows said "not built yet" and named
       make targets that do not exist, the detector fault's comment said the
       gain fell by more than half at ff (52 % is left), and lipsq/spice.py
       defaulted PDK_ROOT to one machine's path.
     - moderate
     - Each record corrected. ``make setup`` installs the pinned Python
       packages and names any missing tool, and .ci/run runs it after its
       apt step. A missing PDK_ROOT stops a run with an error naming it.
     - tests/test_setup.py, tests/test_logic.py, tests/test_modulation.py,
       and reading.
   * - 66
     - If the same devices must set the gate line before and after the
       Bias step, the 24 µA coarse diode alone settles the 96 pF filter with
       a time constant of 200 to 340 ns, longer than the 102 to 128 ns step.
     - high
     - The boost adds 24 copies of the gate-line diode and of its sink, so
       the loop settles the shorted filter with a time constant of about
       4 ns and needs no release before the step ends. The gate leakage of
       the ringsrc copies across the filter resistor is matched on the
       reference side.
     - Ring bench ``bias_settle`` at the mean plus three sample sigmas, met
       at tt, ss and ff.
   * - 67
     - With a resistor-free coarse current the fine range falls from ±12 %
       to ±10 % at rscale 1.2, where the search error peaks at 7.0 %.
     - high
     - The coarse current, VGS/Rref, is referred to the resistor, so the
       fine range keeps its value over the passive spread.
     - Ring bench ``hold_margin`` at ss (missed, in ``signoff/pending``)
       and the crossing runs.
   * - 68
     - The worst of 20 seeds averages 1.87 sigma, so a design at 1.6 times
       the IRING budget passed rows sized for three sigma in 54 % of seed
       sets, and at twice the budget in 25 %. A sample sigma of 2.5 % over
       20 seeds is consistent with a true 3.4 % at 95 % confidence. The hold
       ledger also left out the tilt's three sigma (0.9 %) and the fine range
       lost when IRING is three sigma high (0.84 %).
     - major
     - Each row that the offsets of bias and ringsrc move is judged at the
       mean less or plus three sample sigmas over the 20 seeds, a signed
       figure (drift, Bias step) at the larger magnitude of the two. The
       sigmas of IRING and of its tilt are own rows at their budgets over
       1.37, 1.8 and 0.22 %. The hold ledger takes the least fine range at
       the mean less three sigmas and the span at the mean plus three sigmas,
       which carry both debits. The fine range of ±14 % and the model bench's
       ``kpd_sigma`` are not built yet.
     - Ring bench, rows ``iring_sigma``, ``tilt_sigma`` and the rows of
       row 49; tests/test_ring_seeds.py (each figure of a part and each row
       at three sigmas from known seeds, in both orders, and a seed without
       a value fails the bench).
   * - 69
     - The runs took 203 to 218 CPU-minutes, the loop bench 111 of them (33,
       33 and 41 at tt, ss and ff), and the same transistor run cost 590 to
       1081 s. ngspice's statistics then showed every step of both loop decks
       at the 2 ps largest step, 2.25 Newton iterations a step in the
       settling deck and 3.5 in the transistor deck, and device evaluation
       about 90 % of the time. A larger step made Newton fail at an edge, but
       between edges the settling deck is quiet.
     - critical
     - The loop bench measures only the nominal blocks that it uses. The
       settling run steps at 20 ps between edges and 1.5 ps through every
       divider and reference edge and the detector windows after it, bounded
       by the fitted ring and a step guard on REFCLK, the buffered reference
       and PD_EN, and runs 96 cycles, because its tail relaxes with about
       210 ns. Each anchor run ends just after the edge that it places. The
       transistor run keeps ten cycles in lock and twelve after the step, and
       tries 1.5 ps before 1 ps when its step collapses. The logic bench runs
       the long reference gaps in Icarus. A clean clone's .ci/run held to two
       cores took 64.8 minutes and 115.9 CPU-minutes, the loop bench 14.6,
       15.0 and 19.9 of them.
     - The datasheet's section CPU time, from that run, and each bench's own
       CPU figure.
   * - 75
     - Once the behavioural detector ran at the model's gain, the bench
       ``modulation`` gave -9.7 % and -12.9 % where it had given +3.7 % and
       -2.0 %. Its plain gates had run at 0.76 to 0.90 of Ip/π, and its
       100 ps step overstated the charge of the td-wide windows by about
       10 %, so two errors had cancelled. One tone at 6.22 MHz read -2.63,
       -2.89, -2.97 and -3.09 dB at steps of 100, 10, 3 and 1 ps, against
       -3.12 dB from the model.
     - major
     - The oscillator model bounds the step to 1 ps near each rising edge of
       I, and the bench runs the fitted gates there: -0.53 % at 250 MHz and
       -0.71 % at 312.5 MHz. The model's own error in the bandwidth ledger is
       therefore under 1 %, not 3.7 %.
     - Bench ``modulation``, row ``model_modulation``;
       tests/test_modulation.py.


Review of the gap handling
--------------------------

The logic change of rows 56 to 58 was read again with a testbench that
models DIV8 for each band and drives OOR from the band's reach, and every
fault was reproduced there. Each case named in the last column fails on the
logic before the fix and passes after it, except ``stopped_under_hold_64``,
which passes on both because the check that row 74 removes never acted.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 70
     - After lock, BAND_SET = 13 and a RESTART with MANUAL_BAND, then
       MANUAL_BAND cleared in the 8-cycle manual settle. The binary search
       started from band 13, wrapped to band 1 and closed at band 5, timed
       out twice and set LOL_STICKY, and a single OOR sample later set
       CAL_FAIL. A clear in the Bias step did the same.
     - moderate
     - With MANUAL_BAND clear, at the first decision and not yet counting,
       the search loads band 8 and restarts its settle. Taking BAND_SET
       during the search also returns the search to its first decision.
     - Icarus cases ``manual_cleared_in_bias``,
       ``manual_cleared_in_settle`` and ``manual_cleared_in_search``.
   * - 71
     - The reference stopped in lock, DIV8 stopped 200 ns later and the
       reference came back. Only a DIV8 edge could clear the gap flag, so
       the sequencer stayed in Bias with PRESET high and no CAL_FAIL for
       100 µs. DIV8 held near 0.25 or 0.125 of its lock rate aliased in the
       watchdog with the same result.
     - minor
     - Reference edges that find the gap flag set are counted, and the
       count clears only after 256 flag-free cycles. At 16 the sequencer
       enters the fail state.
     - Icarus cases ``stopped_in_gap``, ``slow_divider_0p125``,
       ``slow_divider_0p24`` and ``slow_divider_0p25``.
   * - 72
     - HOLD written 20 cycles into the search with the preset 1 % fast. The
       first monitor window in that HOLD set ALARM, which was still set in
       the lock after HOLD cleared and two windows later. The search error
       may reach 7 %, so this was the usual outcome, and the case
       ``hold_during_search`` had masked ALARM.
     - minor
     - The monitor runs in lock and in a HOLD entered from lock only. A
       HOLD entered from the search or closure holds an oscillator that has
       not locked, so the monitor stays off there. ``hold_during_search``
       now checks ALARM.
     - Icarus cases ``hold_search_alarm``, ``hold_closure_alarm`` and
       ``hold_during_search``.
   * - 73
     - Four missing reference edges in lock sent the sequencer to the Bias
       step and the band search. Relock took about 2.6 µs instead of 1.4 µs,
       the band could change, and PRESET overwrote the VCTRL that the
       capacitors had held. The datasheet said that every gap restarts from
       Bias, but a gap in HOLD or in the fail state kept that state.
     - minor
     - A gap in closure or lock restarts closure at the same band with new
       lock windows and PRESET low, and only the usual closure time-outs
       lead back to the search. PRESET stays low because 6.5 nA of leakage
       moves the held frequency by about 0.5 % in 20 µs at ff, against a
       search error of up to 7 % from the preset. The datasheet gives the
       result of a gap in each state.
     - Icarus cases ``gap_in_lock_16ns``, ``gap_in_lock_2us`` and
       ``gap_closure_timeouts``. In the behavioural-loop cases
       ``reference_stop_high_2us`` and ``reference_stop_low_2us`` LOCK now
       rises 0.28 µs after the reference returns, through closure alone at
       band 7, where it took 1.46 µs through Bias and the search (logic
       bench at tt, model).
   * - 74
     - The 32-cycle lock windows run in closure, lock and HOLD and set
       CAL_FAIL within 64 cycles of a stopped DIV8, so the monitor's check
       of the DIV8 domain's echo, judged after 1,024 cycles, could never act.
       With it removed every case still passed, yet the datasheet credited
       the monitor.
     - minor
     - The echo and its window toggle are removed from both domains, and
       the datasheet says that the lock windows detect a stopped
       oscillator. No stop is judged from a count that spans a gap, because
       a gap restarts the lock windows.
     - Icarus cases ``stopped_under_hold_64`` (CAL_FAIL within 68 cycles)
       and ``stopped_under_hold``, behavioural-loop case
       ``stopped_in_lock``.

Review of the coarse reference
------------------------------

The plan for the coarse reference (Oscillator core, section Coarse
reference under mismatch) went to one reviewer with only the specification,
the plan of the whole design and its first text. The reviewer built one
instance of it on the kit and ran it in ngspice. The plan was then fixed
as below. The reference was built in another form, a self-biased VGS/R loop
without an amplifier, and the last column says how each finding stands in
it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 76
     - With no current the reference voltage is 0 V, Pc is off and the
       amplifier sees no error, and its ``nmos_slvt`` input pair cannot
       conduct with both inputs at 0 V. EN low lifts the gate line into
       exactly this state: the coarse copy carried 0 to 0.002 mA at 102 ns
       at tt, ss and ff, against 2.2 to 2.8 mA settled, and a 600 µA pulse
       into Nv did not start it.
     - high
     - A start-up pull-down on the gate line, released by the voltage of
       Rref, and a ``pmos_slvt`` input pair that conducts at 0 V.
     - Built as a start-up that lifts Y, the high-impedance node of the
       self-biased loop, while X (the voltage of Rref) is under about
       0.2 V. Ring bench starts from a supply ramp and from BIAS_EN rising
       (``ring_start`` 0 at tt, ss and ff) and the Bias step over 20 seeds.
   * - 77
     - The planned 1.8 % left out the positive feedback through Nv (more
       current raises its gate-source voltage, a gain of 1.29 to 1.44 on
       the offsets of that side), the copy Pn and the second device of the
       input pair. One-sigma runs gave 2.49 % at -40 °C from bias alone.
       A true 1.8 % fails the 20-seed row in 42 % of seed sets.
     - high
     - Aim at a true 1.45 % for IRING, count every device and the gain
       through Nv, and degenerate Pc and Pn with 0.1 V in resistors
       (1.81 % down to 0.70 % for the three mirror devices in the
       reviewer's runs).
     - Built without an amplifier: every device was counted by one-sigma
       runs (Oscillator core, section Coarse reference), and the reference
       device is long instead of degenerated. Ring bench ``iring_sigma``,
       0.68 to 1.17 % at tt, ss and ff.
   * - 78
     - VMID from the reference's divider moves by -27 to +32 mV over
       process and -18 to +25 mV over the passives, so the narrow side of
       the 0.20 to 0.45 V window keeps 6.9 % of fine range against 14 %.
     - high
     - VMID stays the divider of VDD until the follower headroom of
       ``ringsrc`` allows a reference-derived VMID. The supply pushing of
       finding 52 stays open.
     - Not covered yet, listed as supply_pushing in ``signoff/pending``.
   * - 79
     - With VMID on the same divider the fine path takes 0.607 of the
       reference's tilt back, so +4 % of IRING needs +10.2 % from Nv, and
       Nv at 20 to 30 µA a fin leaves Pn 0.07 to 0.10 V at 0.665 V. The
       tilt also follows the passives, by 1.0 to 1.3 % of drift.
     - high
     - VMID off the divider (row 78). Nv above its zero-temperature-
       coefficient density within Pn's headroom, with a small density-ratio
       current for the rest, and the tilt run at both passive crossings.
     - VMID stays on the divider of VDD (row 78). Nm1 runs below its
       zero-temperature density and the fine share gives the rise. Ring
       bench ``temperature_drift``, missed at ff (``signoff/pending``), and
       the crossing runs.
   * - 80
     - Mirror offsets left a tilt sigma of 0.54 % from bias alone, so three
       sigma takes 1.0 to 1.8 % of the 1.7 % drift row.
     - medium
     - Degeneration, which cut the tilt sigma of the mirror devices from
       0.56 to 0.12 % in the reviewer's runs.
     - Ring bench ``tilt_sigma``, 0.36 to 0.43 % at tt, ss and ff against
       0.22 %. Bias alone gives 0.18 % and ringsrc alone 0.24 to 0.29 %
       (DC, tt), so the row stays in ``signoff/pending``.
   * - 81
     - The switch that shorts the filter resistor had 190 to 350 Ohm, 22 to
       33 ns with 96 pF. A boost tail behind the input pair added no
       current, and three time constants leave 5 %. The step ended 2.8 to
       10.5 % short at 102.4 ns.
     - medium
     - A switch of about 30 Ohm, a boost that pulls the gate line directly,
       and 5.3 time constants after it lets go.
     - The boost is 24 copies of the gate-line diode and its sink inside
       the loop, and the filter switch is unchanged. Ring bench
       ``bias_settle`` at the mean plus three sample sigmas, met at tt, ss
       and ff.
   * - 82
     - An ``nmos_slvt`` input pair at the reference voltage left its tail
       51 to 125 mV, and a reference of 0.3 V or more at every corner left
       Pc 0.25 V at ss, -40 °C, 0.665 V and rscale 0.8.
     - medium
     - A ``pmos_slvt`` input stage comparing taps near 0.15 V.
     - Built without an input pair. The reference device keeps 0.29 V at
       ss and 0.665 V. Ring bench at ss and the crossing runs.
   * - 83
     - With the filter resistor open the loop ran at several GHz and
       peaked 9.4 dB at ff, -40 °C, cscale 0.8.
     - medium
     - 2 pF on the amplifier output.
     - Built without an amplifier, with 10 pF at Y as the loop's dominant
       pole. A 2 µA step into X settles without ringing at tt, ss and ff
       (transient exploration runs), and the ring bench's Bias step covers
       the shorted filter at the three corners.
   * - 84
     - Nv's voltage follows its own 1/rscale current, so the coarse current
       rises 35.5 % at rscale 0.8 and 44 % with three sigma, not 25 %.
     - medium
     - Headroom shown at that current.
     - ``make crossings`` at slow process with fast passives.
   * - 85
     - Pc and Nv alone draw 1.18 mA, and an amplifier that meets the time
       constant brings bias to about 1.15 mW at tt.
     - low
     - Degeneration lets Pc carry less current for the same error, and the
       power is measured.
     - The long reference device carries 0.79 mA at tt, and bias draws
       0.72 mW at tt, 0.59 mW at ss and 0.92 mW at ff (DC, 25 °C). Loop
       bench ``power``.

Review of the built coarse reference
------------------------------------

The coarse reference as built (Oscillator core, section Coarse reference)
went to one reviewer with the specification, the plan of the whole design,
its description and the netlists of bias and of the two blocks it drives.
The reviewer ran it in ngspice on the kit with VRING held at 0.40 V and
found start-up from BIAS_EN rising at 24 corners and from 48 supply ramps,
one stable state while enabled at every corner, a phase margin of at least
74° in both modes, SETTLE falling and the gate-leakage match within their
claims. The ring frequency, doubled wire loads, unequal resistor and
capacitor scales, SETTLE high while BIAS_EN is low and BIAS_EN falling
during the Bias step were not checked.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 86
     - BIAS_EN falling with SETTLE low left IRING at 3.43 to 4.61 mA 1.6 µs
       later at tt and ss with fast passives, and 2.18 mA at ss, 125 °C,
       0.665 V, rscale 1.2, because the boost, driven by SETTLE or not EN,
       switched its 24 sink legs on when disabled and kept the loop alive.
     - major
     - The boost runs only while BIAS_EN is high. IRING then falls to
       2.8 µA or less within 1 µs at the four failing corners (transient
       exploration runs).
     - Ring bench row ``bias_disable``, the ring current 1 µs after
       BIAS_EN falls, at tt, ss and ff.
   * - 87
     - Slow process, 125 °C, 0.665 V, rscale 0.8: Nm2 kept 91 mV and Npn
       74 mV, the reference loop's gain fell to 0.80, an offset on Npd
       moved IRING by 1.15 %, and 6 of 20 seeds ended the Bias step more
       than 0.5 % from settled.
     - major
     - Nm2 is 160 fins over 200 Ohm instead of 64 fins over 800 Ohm, so
       there it keeps 0.12 V and Npn 0.18 V (DC). VREF then regulates at
       0.46 V, and IRING rises to 6.5 mA with VCTRL at VMID.
     - ``make crossings`` at ss_fast_passives, where ringsrc's headroom is
       still short (``crossing_ss_fast_passives`` in ``signoff/pending``).
   * - 88
     - IRING's rise from -40 to 125 °C at VMID spans -0.17 % (ff, 0.665 V,
       rscale 1.2) to +9.22 % (ss, 0.735 V, rscale 0.8), and +6.80, +4.08
       and +2.01 % at tt for rscale 0.8, 1.0 and 1.2, because Nm1's density
       follows the current and so the resistor.
     - major
     - Open. The sizes, flavours and lengths of Nm1, Npn and Npc and a
       density-ratio current did not remove it (Design failures, section
       Drift at the fast corner). It needs a density of Nm1 that does not
       follow the resistor.
     - Ring bench ``temperature_drift`` at ff (rscale 0.8), missed and
       listed in ``signoff/pending``, and the crossing runs.
   * - 89
     - The coarse current follows the resistor, 2.68 to 5.60 mA of IRING
       over the corners, while the plan's table of blocks asks for a
       reference that follows neither the supply nor the absolute
       resistor.
     - major
     - Kept. The plan's section Mismatch and finding 67 prefer a current
       referred to the resistor, so that the fine range holds over the
       passive spread, and ask for headroom at both passive crossings.
     - Ring bench range rows at ss (rscale 1.2) and ff (rscale 0.8), and
       the crossing runs.
   * - 90
     - bias draws 1.04 mW at ss, 0.7 V, rscale 0.8, and 1.13 mW at 0.735 V
       and 125 °C, over its 1 mW.
     - minor
     - Open, with the headroom at that crossing (row 87).
     - Oscillator core, section Coarse reference.
   * - 91
     - At ss, 125 °C, 0.665 V, rscale 1.2 the part without offsets needed
       100.3 ns to stay within 0.5 %, with 6 % overshoot, and seed 5 was
       0.67 % off at 102.4 ns, the Bias step at 312.5 MHz, while the ring
       bench judged it at 128 ns.
     - minor
     - The wider sink of row 87 settles the ss step within 0.05 % at
       102.4 ns (transient exploration runs), and the ring bench judges
       the Bias step at 32 cycles of 312.5 MHz.
     - Ring bench ``bias_settle`` at 102.4 ns over 20 seeds.
   * - 92
     - SETTLE is a port of bias that the plan's table of blocks does not
       name, and the description does not say when it falls.
     - minor
     - lipsq_ctrl drives SETTLE high in the Bias state only, so it is low
       whenever BIAS_EN is low. The datasheet's ports and start-up
       sequence give it.
     - Reading ``rtl/lipsq_ctrl.sv`` and the datasheet.
   * - 93
     - The reviewer's 20 seeds gave IRING 1.33 % and its tilt 0.37 % sigma
       at tt and -40 °C against the quoted 0.83 % and 0.29 %.
     - minor
     - The description gives the sum of the one-sigma runs (about 1.1 %)
       beside both samples.
     - Ring bench ``iring_sigma`` and ``tilt_sigma`` over the project's 20
       seeds.
