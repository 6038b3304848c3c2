Lipsq datasheet
===============

Lipsq multiplies a 250 to 312.5 MHz reference by 16 and delivers four clock
phases at 90° between 4.0 and 5.0 GHz. It runs from one 0.7 V supply on the
ASAP7 predictive FinFET models. The analog blocks are hand-written SPICE in
circuits/, and the control logic is SystemVerilog in rtl/. Every figure below
names the run that made it and says whether it comes from the schematic
(transistors with estimated wire loads) or the model. No layout is drawn on
this kit.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - R and C spread
   * - tt
     - typical
     - 0.700 V
     - 25 °C
     - 1.0
   * - ss
     - slow
     - 0.665 V
     - 125 °C
     - 1.2
   * - ff
     - fast
     - 0.735 V
     - -40 °C
     - 0.8

Every local net carries 0.15 fF of estimated wire load, the nets between
blocks included.

Ports
-----

The analog top level is the subcircuit ``lipsq_pll`` in circuits/lipsq_pll.sp.
Its control inputs come from lipsq_ctrl.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 0.7 V supply and ground
   * - REFCLK
     - input
     - reference clock, 250 to 312.5 MHz, full swing
   * - B3..B0
     - input
     - oscillator band; band 0 is the fastest and band 15 the slowest
   * - PRESET
     - input
     - holds VCTRL and the C1 node at VMID while high
   * - PD_EN, FD_EN
     - input
     - enable the merged phase detector and the frequency detector
   * - BIAS_EN
     - input
     - enables the bias, the ring current source and the oscillator
   * - SETTLE
     - input
     - shorts the coarse and VMID filter resistors, high during the Bias step only
   * - CK0, CK90, CK180, CK270
     - output
     - quadrature clocks, each for a 10 fF load
   * - DIV8
     - output
     - oscillator divided by 8, for the band search and the frequency monitor
   * - OOR
     - output
     - high while the phase error lies outside ±90°

lipsq_ctrl runs in the reference clock domain. DIV8 is counted by a Gray-coded
counter in its own domain and read through a two-flop synchronizer.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - REFCLK, RST_N
     - input
     - reference clock and asynchronous reset, active low
   * - DIV8, OOR
     - input
     - from the analog top level
   * - REG_ADDR[2:0], REG_WDATA[7:0], REG_WE
     - input
     - register port, synchronous to REFCLK. It takes writes from the third
       REFCLK rising edge after RST_N rises, and earlier writes are ignored.
   * - REG_RDATA[7:0]
     - output
     - read data, registered one REFCLK edge after REG_ADDR
   * - BAND[3:0], PRESET, SETTLE, BIAS_EN, PD_EN, FD_EN
     - output
     - to the analog top level, from flip-flops
   * - LOCK, ALARM, CAL_FAIL
     - output
     - status

Registers
---------

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Fields
     - Reset
   * - 0
     - CTRL
     - [0] ENABLE, [1] RESTART (clears itself), [2] MANUAL_BAND,
       [3] MONITOR_ENABLE, [4] HOLD
     - 0x09
   * - 1
     - BAND_SET
     - [3:0] manual band
     - 0x08
   * - 2
     - STATUS
     - [0] LOCK, [1] LOL_STICKY (write 1 to clear), [2] CAL_FAIL,
       [3] ALARM (write 1 to clear), [6:4] STATE
     - 0x00
   * - 3
     - BAND
     - [3:0] band chosen by the search
     - 0x08
   * - 4, 5
     - MON_COUNT
     - last monitor count, low and high byte (the high byte is latched when
       address 4 is read)
     - 0x00

ENABLE and MONITOR_ENABLE come up set, so the PLL locks from reset with no
register write. STATE reads 0 off, 1 bias, 2 search, 3 closure, 4 lock,
5 hold and 6 fail.

Start-up
--------

After RST_N rises the sequencer runs these steps at the reference rate.

.. list-table::
   :header-rows: 1

   * - Step
     - Reference cycles
     - Outputs
   * - Bias
     - 32
     - BIAS_EN, SETTLE and PRESET high, PD_EN and FD_EN low
   * - Band search
     - 3 × (8 + 32) + 2 × (8 + 64)
     - SETTLE low, PRESET high; four binary decisions from band 8 and a fifth
       count, the last two codes counted over 64 cycles and the nearer kept
   * - Closure
     - up to 814
     - PRESET low, PD_EN and FD_EN high
   * - Lock
     - 64
     - LOCK rises with OOR low and the last 32-cycle count within 64 ± 2

The model bench co-simulates this logic with the behavioural loop and prints
the lock time from reset at a 250 MHz reference, band search included (table
below).

Loss of lock (an OOR sample high, or a monitor alarm outside HOLD) clears
LOCK, sets LOL_STICKY and restarts closure. A second failure repeats the band
search, and a third sets CAL_FAIL. CAL_FAIL is set at once when one of the
first three search counts is below 8, when one of the last two or a lock
count is below half its target, and when the search ends at band 0 or 15
more than 11 counts of 128 from its target. The 32-cycle lock windows run in
closure, lock and HOLD, so a stopped oscillator or divider there sets
CAL_FAIL within 64 reference cycles, long before a monitor window ends.

HOLD lowers PD_EN and FD_EN and leaves VCTRL on the filter capacitors. Under
HOLD, LOCK stays low and an alarm sets only ALARM, and releasing HOLD enters
closure without counting a failure. The monitor counts DIV8 over 1,024
reference cycles and alarms at more than 10 counts from 2,048. It runs in
lock and in a HOLD entered from lock. A HOLD entered from the search or from
closure holds an oscillator that has not locked, so the monitor stays off
there and ALARM is not set. OOR enters through two synchroniser flops.

Reference gaps
--------------

If the reference stops, high or low, a watchdog clocked by DIV8 lowers LOCK,
PD_EN and FD_EN within 16 DIV8 cycles, so VCTRL stays on the filter
capacitors. The gap ends two reference edges after the watchdog sees the
reference again, and the sequencer then acts on the state it was in. A gap
never counts a failure.

.. list-table::
   :header-rows: 1

   * - State at the gap
     - After the reference returns
   * - Bias, band search
     - the Bias step starts again at band 8 (or BAND_SET under MANUAL_BAND)
   * - Closure, lock
     - closure starts again at the same band with new lock windows and PRESET
       low, and a gap in lock sets LOL_STICKY
   * - HOLD
     - HOLD is kept and the monitor window starts again
   * - Fail
     - CAL_FAIL stays set until RESTART, ENABLE low or reset

After a gap in closure or lock the usual closure time-out applies, so the band
search is repeated only after a time-out that is the second failure. PRESET
stays low because the VCTRL held on the capacitors is nearer the lock than
the preset. The detectors and preset switches leak 6.5 nA in all at ff and
125 °C (schematic, ``make pdvi-skew`` and ``make current-path``). At the ff
gain that moves the held frequency by about 0.2 % in 8 µs, so about 0.5 % in
a 20 µs gap, while closure from the preset must remove a search error of up
to 7 %. If a longer gap lets VCTRL drift further, closure times out and the
failure count takes over.

While the reference runs, only a stopped DIV8 domain can keep the gap flag
set. When the flag is seen on 16 reference edges with no run of 256
flag-free cycles between them, the sequencer enters the fail state and sets
CAL_FAIL. This also catches a DIV8 near a quarter or an eighth of its lock
rate, which aliases in the watchdog and sets the flag in bursts. A gap
leaves the flag set for only a few edges after the reference returns, because
the watchdog sees the reference within three DIV8 edges and the flag clears
two reference edges later.

Writes during the search
------------------------

A write during the Bias step or the band search takes effect as follows.

.. list-table::
   :header-rows: 1

   * - Write
     - Result
   * - RESTART
     - the Bias step starts again at band 8 (or BAND_SET under MANUAL_BAND)
   * - ENABLE low
     - state 0, BIAS_EN, PD_EN and FD_EN low, PRESET high, until ENABLE is set
   * - MANUAL_BAND set
     - BAND_SET is loaded at once, and closure starts 8 cycles later
   * - MANUAL_BAND cleared before closure
     - band 8 is loaded, and the search starts from its first decision
   * - HOLD
     - the search ends in HOLD with LOCK low and the monitor off, and closure
       starts when HOLD is cleared, with no failure counted
   * - RST_N low
     - every output takes its reset value at once

Sign-off figures
----------------

The table comes from the clean-clone run of .ci/run on commit 13ce790 (its
``signoff run signoff/lipsq.toml``, held to 6 cores) and is written by
doc/results_table.py into doc/results.csv. The ring rows are judged at the
mean less or plus three sample sigmas over 20 fixed mismatch seeds of bias
and ringsrc. The rerun with doubled wire loads (section Wire loads doubled)
was made on an earlier design and was not repeated. The margin is the
least distance to the limit over the judged corners, negative where the row
is missed. Rows that are missed stand in signoff/pending with their reasons.
The jitter and ringsrc noise rows are estimates from simulated sensitivities
and device noise.

.. csv-table::
   :file: results.csv
   :header-rows: 1

Stretch rows are printed by the same run and gate nothing: jitter at every
corner against 4 ps and against a 2 ps goal, power against a 5 mW goal,
quadrature error as mean plus three sigma against 4°, and duty-cycle error
against 2 %. Their figures are in the table below.

.. list-table::
   :header-rows: 1

   * - Stretch row
     - Limit
     - tt
     - ss
     - ff
   * - Jitter at 5.0 GHz (estimate)
     - 4 ps, goal 2 ps
     - 1.15 ps
     - 1.34 ps
     - 1.13 ps
   * - Power in lock
     - goal 5 mW
     - 6.01 mW
     - 4.75 mW
     - 7.13 mW
   * - Quadrature error, mean plus 3 sigma
     - 4°
     - 1.80°
     - 1.82°
     - 1.83°
   * - Duty-cycle error, worst
     - 2 %
     - 0.47 %
     - 0.85 %
     - 0.44 %

The power in lock rose from 5.38 to 6.01 mW at tt with the self-biased
coarse reference, whose bias block draws 0.72 mW against 0.07 mW before.

Wire loads doubled
------------------

No block is drawn on this kit, so layout is stood in for by the wire
estimate, 0.15 fF on every local net, and every row is run again with all of
those loads doubled (``make wire-doubling``, which sets ``wire`` to 2 through
``-D wires=doubled``). Wire 1 is the clean-clone run of .ci/run held to two
cores, and wire 2 is ``signoff sim`` of every bench at tt, ss and ff with
``-D wires=doubled`` on the same circuits (schematic, and the model fitted to
it). In that run the loop bench at ff stopped on a failed operating point of
its settling deck, so its ff figures come from a rerun of that bench alone
after the repair that reruns such a deck with 1 GOhm shunts (Design failures,
section Settling deck's operating point with doubled wire loads). Every row
met at wire 1 is met at wire 2, and ringsrc_noise misses at both. The lock
drift at ff rises from 0.43 to 1.64 ps with the wire loads doubled, the
smallest margin of the table (0.36 ps against 2 ps). The margin is in the
row's unit, with its share of the limit in parentheses where that makes
sense.

.. include:: wire_doubling.rst

Crossings
---------

The sign-off runs tt, ss and ff. The specification's ranges also allow the
crossings below, and each block's shortest bench was run there once on the
schematic (``make crossings`` and ``make dividers``; the model bench only
where the passives are crossed against the transistors). The model figures
come from the model fitted at that crossing.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Temperature
     - Supply
     - Passives
   * - ss_cold
     - ss
     - -40 °C
     - 0.665 V
     - 1.2
   * - ff_hot_low
     - ff
     - 125 °C
     - 0.665 V
     - 0.8
   * - ff_hot
     - ff
     - 125 °C
     - 0.735 V
     - 0.8
   * - ss_fast_passives
     - ss
     - 125 °C
     - 0.665 V
     - 0.8
   * - ff_slow_passives
     - ff
     - -40 °C
     - 0.735 V
     - 1.2

.. list-table::
   :header-rows: 1

   * - Figure (limit)
     - ss_cold
     - ff_hot_low
     - ff_hot
     - ss_fast_passives
     - ff_slow_passives
   * - Lowest frequency, all bands (at most 4.0 GHz)
     - 1.56
     - 3.43
     - 3.30
     - 3.24
     - 1.52
   * - Highest frequency, all bands (at least 5.0 GHz)
     - 5.70
     - 10.83
     - 10.73
     - 9.19
     - 5.90
   * - Least band overlap (at least 3 %)
     - 15.5
     - 12.3
     - 15.3
     - -1.1 (missed)
     - 25.9
   * - Least fine range (plan 12 %)
     - 12.8
     - 10.4 (missed)
     - 11.8 (missed)
     - 4.0 (missed)
     - 17.0
   * - Drift -40 to 125 °C (at most 1.7 %)
     - 1.69
     - 2.12 (missed)
     - 2.68 (missed)
     - 1.89 (missed)
     - 3.68 (missed)
   * - Hold margin (at least 0 %)
     - 1.32
     - -1.96 (missed)
     - -0.69 (missed)
     - -4.41 (missed)
     - 1.32
   * - Bias step from settled (at most 0.5 %)
     - 0.06
     - 0.16
     - 0.15
     - 0.23
     - 0.06
   * - Start failures (none)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Quadrature error, worst of 20 seeds (at most 4°)
     - 1.98
     - 1.75
     - 1.61
     - 1.58
     - 1.93
   * - Quadrature error, mean plus 3 sigma (stretch, 4°)
     - 2.12
     - 1.82
     - 1.71
     - 1.69
     - 2.11
   * - Duty-cycle error, worst (stretch, 2 %)
     - 0.43
     - 0.69
     - 0.64
     - 0.78
     - 0.49
   * - Detector current spread (at most 10 %)
     - 1.5
     - 3.2
     - 2.9
     - 4.7
     - 1.4
   * - Detector td (plan 15 ps, above 0)
     - 16.8
     - 11.9
     - 9.7
     - 17.6
     - 9.1
   * - Leakage into VCTRL at 125 °C, preset off (plan 14 nA)
     - 3.8
     - 6.2
     - 6.4
     - 3.8
     - 6.4
   * - Detector power (plan 0.1 mW)
     - 53 µW
     - 58 µW
     - 66 µW
     - 55 µW
     - 62 µW
   * - Bandwidth, least and greatest (6 to 10 MHz), model
     - not run
     - not run
     - not run
     - 4.10 (missed), 4.86
     - 7.05, 8.94
   * - Phase margin (at least 55°), model
     - not run
     - not run
     - not run
     - 58.0
     - 66.5
   * - Supply step (at most 45°), model
     - not run
     - not run
     - not run
     - 22.8
     - 70.6 (missed)
   * - ringsrc noise at 1 MHz (at most -90 dBc/Hz), estimate
     - not run
     - not run
     - not run
     - -98.7
     - -86.5 (missed)
   * - Jitter (at most 4 ps), estimate
     - not run
     - not run
     - not run
     - 0.85
     - 1.68
   * - Lock time (at most 3 µs), model
     - not run
     - not run
     - not run
     - 2.54
     - 1.94

The ring, quadrature and detector figures are from the schematic, the model
figures from the model fitted at that crossing, all from one run of ``make
crossings`` on the self-biased coarse reference (bias with Nm1 at 128 fins).
The ring rows are judged over 20 mismatch seeds at three sample sigmas, as at
the sign-off corners. The drift and hold misses at ff_hot_low, ff_hot and
ff_slow_passives come with the fast process (design review finding 88, and
Design failures, section Drift at the fast corner). At ss_fast_passives the
coarse current rises with the resistor and the density of Nm1 to 6.0 mA of
IRING at VMID, and ringsrc runs out of headroom there (band overlap, fine
range, hold margin and the model's bandwidth). The supply step at
ff_slow_passives is the open supply pushing (design review finding 52).
These misses stand in signoff/pending under their crossing keys.

Every divider stage divides by two from half its lowest to 1.2 times its
highest input at all eight corners (first stage 2.0 to 6.0 GHz, then halving
to 0.25 to 0.75 GHz at the master-slave stage), each point over 16 counted
input cycles with rail-to-rail swing, driven by a real tap buffer or
inverters and loaded by its next stage. The I/Q spacing of the last stage
lies between 89.65° and 90.21°. At ss, ss_cold and ff_hot every stage also
divides from a quarter of its lowest to twice its highest input.

Loop bench runs
---------------

The loop bench measures the nominal blocks that its model takes, each in its
own folder: the band search for 5.0 GHz and the ring's gain at that band, and
the detector's Ip, td and near-lock gain from the sweep at the window centre.
The filter values are read from the netlist at the corner. It leaves the
mismatch seeds, the supply pushing, the sweeps at the window's ends and the
leakage to the ring and model benches. It then makes two runs at a 312.5 MHz
reference. The settling run replaces the ring, its buffers and the dividers
by a Verilog-A load on VRING whose current and frequency are power laws of
VRING, fitted to three transistor runs of the ring at the chosen band.
ringsrc, bias, the detectors, the filter and refbuf stay transistors. It
starts from the preset with the divider 10° late and runs 96 reference
cycles, at a 20 ps largest step between edges and 1.5 ps through every
divider and reference edge and the detector windows after it. The transistor run of
every block starts from the settling run's VCTRL, C1 voltage and phase, runs
ten cycles in lock, then the reference steps 10° earlier and it runs 12
cycles more. These hold most of the step's energy. At ss the lag is still
49 % of its first value after ten of them, close to the half that the
correction sign asks for, so the run takes two more. The model's step response
starts from the transistor run's phase error, VCTRL and C1 voltage at the
step. Its ring offset from the fitted gain is measured open-loop in the
anchor run that places the reference, with the detectors held off, at the
handover VCTRL, so it owes nothing to the model. Each anchor run ends just
after the divider edge that it places the reference against. The transistor
ring needs about 4 ns to settle from its kick, so its anchor run counts from
one reference period after its first edge, while the fitted ring runs settled
from the operating point. The figures below are from the clean-clone run of
.ci/run held to two cores (schematic). At ff the transistor run's step
collapsed at 2 ps, and it was rerun at 1.5 ps. The whole bench's CPU time
there includes the attempt that collapsed.

The whole loop on transistors, with no fitted ring, runs outside the
sign-off as ``make loop-corners CORNER=tt``: every block from the preset with
the divider 10° late, 125 reference cycles (400 ns) at 312.5 MHz and a 2 ps
step. At tt it went from 89.0 ps to -4.87 ps of phase error, with 0.43 ps of
drift over the last ten cycles and 3.50 mW, in 2,582 s of CPU time
(schematic, run on the circuits before the bandwidth and drift repairs).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Band, and VCTRL at the preset
     - 4, 0.3432 V
     - 0, 0.3179 V
     - 10, 0.3357 V
   * - Oscillator gain at the band (GHz/V)
     - 5.06
     - 4.21
     - 5.95
   * - Settling run: drift over the last ten cycles
     - 0.61 ps
     - 0.53 ps
     - 0.43 ps
   * - Transistor ring against the fit at handover (anchor run)
     - 3.31 MHz
     - 2.30 MHz
     - 4.28 MHz
   * - Divider lag after the step, first and last cycle
     - 77.9, 15.8 ps
     - 81.2, 30.0 ps
     - 72.2, 4.1 ps
   * - VCTRL ripple at fref, and the run's resolution
     - 44 and 345 uV
     - 0.2 and 320 uV
     - 82 and 337 uV
   * - Largest time step: transistor run, settling run between edges
     - 2, 20 ps
     - 2, 20 ps
     - 1.5, 20 ps
   * - CPU time: block measurements with the ring points, settling run,
       transistor run and whole bench
     - 61, 377, 436, 874 s
     - 73, 377, 450, 900 s
     - 81, 348, 473, 1195 s

The spur in the table above is the larger of the measured ripple and the
run's resolution (reltol times VCTRL plus vntol) through the oscillator gain,
so it is an upper bound, and the true spur lies below it. ``make
spur-tolerance CORNER=tt`` repeats the ten cycles in lock at a tenth of the
tolerance (reltol 1e-4). On the circuits before the bandwidth and drift
repairs it measured 32.09 µV of ripple at the reference, against 32.11 µV at
the default tolerance in the loop bench, so the ripple had converged, and the
spur at tt was -70.1 dBc (schematic, transistor run).

Model
-----

The model bench fits the ring (band law, gain and supply pushing at the band
for 5.0 GHz), the detector (Ip and td from the outer lines, and the gain near
lock from the slope within ±td/2, scaled to the replica's current) and the
filter as placed at the corner. Its loop is impulse-sampled. The figures are
from ``signoff sim`` runs of the model bench at tt, ss and ff on this
release (model fitted to the schematic).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Band, and Kvco at VCTRL 0.30 to 0.35 V
     - 4, 5.20 GHz/V
     - 0, 4.17 GHz/V
     - 10, 6.03 GHz/V
   * - Supply pushing at the band
     - -0.47 GHz/V
     - 0.86 GHz/V
     - -1.30 GHz/V
   * - Ip at the replica's current, td
     - 11.7 uA, 13.4 ps
     - 10.7 uA, 17.6 ps
     - 13.1 uA, 9.1 ps
   * - Detector gain near lock
     - 4.53 uA/rad
     - 4.06 uA/rad
     - 4.83 uA/rad
   * - Gates of the time-domain detector: delay, inner pair
     - 9.36 ps, 5.07 uA
     - 12.77 ps, 4.04 uA
     - 6.77 ps, 4.49 uA
   * - Bandwidth at 250 and 312.5 MHz
     - 7.56, 9.51 MHz
     - 6.59, 8.30 MHz
     - 7.79, 9.35 MHz
   * - Supply step of 20 mV, peak phase error
     - 7.52°
     - 17.64°
     - 21.00°
   * - VMID, and VCTRL less VMID at the end of the Bias step
     - 0.3251 V, 0.11 mV
     - 0.3081 V, 0.17 mV
     - 0.3421 V, 0.02 mV
   * - Coarse current at the end of the Bias step, and the oscillator's offset
     - +0.090 %, +0.058 %
     - -0.147 %, -0.085 %
     - +0.029 %, +0.019 %
   * - Lock time from reset at 250 MHz, band search included
     - 1.61 us
     - 1.84 us
     - 1.85 us

Every time-domain model runs the detector that the bandwidth rows describe:
the behavioural loop behind the lock time and the monitor, the trajectory
behind the supply step, and the loop bench's agreement. Gates with Ip and td
alone give Ip/π near lock, 14 to 18 % below the measured gain. The gates
therefore run on a shorter delay, and a third pair of windows (REF·!I·!REFd
and I·!REF·!Id) adds current only within that delay. The delay and the pair's
current are fitted so that the mean current rises with the measured slope near
lock and follows the measured outer line, Ip·(|Δt| + td)/T, beyond. The
behavioural loop fits them on the shape of its own clocks over the skews of
the detector sweep, with edges of about 3 ps (10 to 90 %) at 250 MHz. At the
20 ps edges that the logic cases use, no gate delay holds the measured slope.

The lock time starts where the transistors leave the loop at the end of the
Bias step. The bench runs bias, ringsrc and the filter through the Bias step
(BIAS_EN, SETTLE and PRESET as the sequencer drives them) and at their
operating point. The behavioural loop takes the settled VMID as the centre of
the oscillator's tuning, the preset holds VCTRL where the transistor preset
left it, and the coarse current's error at the end of the step offsets the
oscillator through the ring's d ln f / d ln IRING. The coarse filter then
moves over tens of microseconds, so the offset is held for the whole run.

The jitter estimate at 5.0 GHz, from 10 kHz to 100 MHz, comes from .noise of
the sources at their bias points and from the ring's response to charge
kicks, because ngspice has no periodic noise analysis. A share that is not
simulated is an allowance and carries ``allowance`` in its name. The loop
that shapes every share takes the measured td and the measured pole of the
ring current, which is that of ringsrc into the ring's small-signal load.

.. list-table::
   :header-rows: 1

   * - Share
     - How it reaches the output
     - tt
     - ss
     - ff
   * - ring
     - ISF from 20 charge kicks and .noise of the tap devices, high-passed by the loop
     - 0.435 ps
     - 0.643 ps
     - 0.338 ps
   * - ringsrc
     - .noise of the ring current from ringsrc and bias, through d ln f / d ln IRING, high-passed
     - 1.182 ps
     - 1.329 ps
     - 1.103 ps
   * - filter_resistor
     - 4kTR of the filter resistor, analytic, through Kvco
     - 0.679 ps
     - 0.770 ps
     - 0.634 ps
   * - pdvi
     - .noise of the UP and DN currents while on, for the measured td a cycle
     - 0.116 ps
     - 0.135 ps
     - 0.098 ps
   * - vmid
     - .noise of VMID, through Kvco
     - 0.051 ps
     - 0.052 ps
     - 0.060 ps
   * - refbuf
     - .noise at its switching point over the reference's slope (6.4, 11.0 and 5.8 fs an edge), shaped like the reference
     - 0.002 ps
     - 0.003 ps
     - 0.002 ps
   * - reference_allowance
     - a -150 dBc/Hz floor of the reference source, shaped like the reference
     - 0.080 ps
     - 0.074 ps
     - 0.083 ps
   * - dividers_allowance
     - 0.3 ps rms of white edge jitter of I at the detector, shaped like the reference
     - 0.085 ps
     - 0.077 ps
     - 0.087 ps
   * - buffers_allowance
     - 0.3 ps rms, added after the loop
     - 0.300 ps
     - 0.300 ps
     - 0.300 ps
   * - jitter_rms_ps
     - root sum of squares
     - 1.472 ps
     - 1.702 ps
     - 1.361 ps
   * - Ring current pole
     - measured at the jitter point
     - 9.15 GHz
     - 6.23 GHz
     - 11.5 GHz

jitter_rms_ps is the sign-off figure and leaves the supply out. Beside it the
bench prints jitter_with_supply_noise_ps for a stated white supply noise of 10
nV/sqrt(Hz), taken through the measured pushing at the band for 5.0 GHz and
high-passed by the loop. The supply adds 0.081, 0.164 and 0.218 ps, and the
estimate with it is 1.474, 1.709 and 1.378 ps at tt, ss and ff.

The model's sampling is checked against the behavioural loop in ngspice (the
Verilog-A band oscillator, the merged detector as gate logic fitted to
Kpd = Ip/π on 3 ps edges, the filter and lipsq_ctrl co-simulated). Once the
loop has locked, the reference phase is swept by a 5 ps sine at six tones
from 0.3 to 1.25 times the model's bandwidth, and the divider's phase is
fitted at each tone. The oscillator model bounds the time step to 1 ps near
each rising edge of I, because at the deck's 100 ps step the td-wide detector
windows gave about 10 % too much charge. The bench ``modulation`` (``make
model-modulation``) prints both -3 dB points, and the own row
``model_modulation`` allows them to differ by 10 %. With the plan's loop
values the behavioural loop gives 6.15 MHz at 250 MHz and 7.96 MHz at
312.5 MHz, and the model 6.12 and 7.90 MHz (-0.5 % and -0.7 %, clean-clone
run held to two cores).

CPU time
--------

CI aims at 30 minutes and must finish within 120, and a machine may have only
2 cores, so the whole of .ci/run must stay under 170 CPU-minutes and finish
within 105 minutes when held to two cores. Every bench runs each of its decks
itself, in its own folder, and no bench reads what another bench or an
earlier run wrote. The co-simulated logic is built by ``make
logic-library`` before the sign-off, as the Verilog-A models are, and the
logic, model and modulation benches refuse a library that is missing or
older than its sources. The sign-off runs its benches on half the cores of a
larger machine and on both cores of a 2-core one (``SIGNOFF_JOBS``), because
each bench runs up to two simulations at once.

A clean clone of commit 13ce790 ran .ci/run held to two cores (``taskset
-c 0,1 bash .ci/run``, with an empty HOME and CI=true, so that nproc said 2
and the sign-off ran two jobs) in 43.9 minutes of wall time and 81.6
CPU-minutes (user and system time of every process, 79.9 and 1.7). A second
clean clone ran it beside that one on the other six cores for its first 21
minutes (20.8 minutes and 78.8 CPU-minutes, three sign-off jobs), and both
ended in SIGNOFF OPEN with the same figures. In the two-core run the spec
items took 34 minutes and the five planted faults 10. The table gives each
bench's CPU time in that run, as the bench printed it.

.. list-table::
   :header-rows: 1

   * - Bench (CPU-minutes)
     - tt
     - ss
     - ff
   * - loop: block measurements, settling run, transistor run
     - 0.8, 3.8, 4.7
     - 0.7, 3.7, 4.9
     - 0.9, 4.1, 4.8
   * - loop, whole bench
     - 9.3
     - 9.3
     - 9.8
   * - model (jitter runs 0.5 to 0.6)
     - 2.7
     - 2.5
     - 2.8
   * - ring (seeds' Bias step 2.5, 0.5 and 0.6)
     - 6.2
     - 2.9
     - 4.0
   * - quadrature
     - 2.1
     - 1.8
     - 2.1
   * - logic (55 cases, no corner)
     - 3.0
     - -
     - -
   * - modulation (12 tones, no corner)
     - 2.8
     - -
     - -
   * - fault ring_tap_load (quadrature bench)
     - 2.1
     - 2.4
     - 1.8
   * - fault pdvi_window (model bench)
     - 1.7
     - 3.1
     - 1.7
   * - faults logic_farther_code and logic_watchdog (logic bench)
     - 3.1, 3.0
     - -
     - -

At tt the seeds' Bias-step decks and the disable run collapsed their time
step at 0.5 ns and ran again at 50 ps, which is most of the ring bench's CPU
there. The same deck's CPU time moves by up to a third between
runs with the load of the machine, so these figures move with it.

Blocks
------

Device counts are FinFET instances of each subcircuit. The figures come from
the block studies named in the last column, on the schematic at tt.

.. list-table::
   :header-rows: 1

   * - Block
     - Function
     - FinFETs
     - Power
     - Study
   * - ring
     - four pseudo-differential slvt stages with latches and feed-forward
       inverters, 112 fF fixed load and a 17.8 fF bank step per tap
     - 80
     - about 1.5 mW (IRING times VRING)
     - ``make ring-centring``
   * - ringsrc
     - coarse share from the filtered gate line, fine share through
       followers, Rvi of 268 Ohm and a mirror of 2, replica for
       Ip = IRING/333 at 25 °C, 10 % more of IRING at 125 °C and 7 % less
       at -40 °C
     - 28
     - 2.0 mW beyond the ring's own current
     - ``make current-path``, ``make loop-gain``
   * - bias
     - self-biased VGS/R coarse reference on a long reference device, with
       start-up and a match of the gate leakage on both sides of the 13 kHz
       coarse filter, filtered VMID from a divider of VDD, both filters
       shorted by SETTLE, and 24 copies of the gate-line diode and its sink
       for the Bias step
     - 44
     - 0.72 mW
     - ring bench, ``make current-path``
   * - clkbuf (8)
     - AC-coupled self-biased tap buffer for 10 fF
     - 4 each
     - 0.044 mW each
     - benches/clkbuf_tap.sp
   * - tspc_div2 (3)
     - TSPC divide-by-2
     - 13 each
     - 3.4, 1.7 and 0.85 uW
     - benches/tspc_div2_range.sp
   * - ms_div2
     - static master-slave divide-by-2, I and Q
     - 30
     - 1.4 uW
     - benches/ms_div2_quad.sp
   * - pdvi
     - merged phase detector and V-I converter with cascoded local mirrors,
       td set by gate-loaded delay stages
     - 66
     - 58 uW
     - ``make pdvi-skew``
   * - fd
     - tri-state frequency detector with OOR
     - 88
     - 1.8 uW in lock
     - benches/fd_check.sp
   * - refbuf
     - two-inverter reference buffer
     - 4
     - 0.35 uW
     - benches/refbuf_ref.sp
   * - lpf
     - 4.6 kOhm, 36 pF and 1.2 pF, preset switches on VCTRL and on C1
     - 2
     - none
     - loop bench

Detector
--------

``make pdvi-skew`` sweeps the REF-to-I skew of pdvi with its unit diodes fed
at 13 uA (schematic). The td rows are the model bench's, from the runs of the
sign-off table and of the doubled wire loads.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - UP current at VCTRL 0.20, 0.325 and 0.45 V (uA)
     - 13.25, 13.23, 13.10
     - 13.77, 13.68, 13.14
     - 13.01, 12.99, 12.96
   * - DN current at the same VCTRL (uA)
     - 12.66, 12.84, 12.89
     - 12.62, 13.06, 13.11
     - 12.63, 12.82, 12.79
   * - td (ps)
     - 13.4
     - 17.6
     - 9.1
   * - td with wire loads doubled (ps)
     - 15.7
     - 21.2
     - 11.0
   * - Slope within ±td/2 over the slope beyond ±td
     - 2.42
     - 2.38
     - 2.32
   * - Leakage into VCTRL at 125 °C, pdvi and fd (nA)
     - 3.20
     - 2.67
     - 3.78

First closed loop
-----------------

Before the repairs of the first loop's review, the whole transistor loop ran
for 400 ns from a 10° lag at a 312.5 MHz reference (schematic, with Ip of
20 uA and the first current path). It gave 0.38 ps of drift at tt and 0.03 ps
at ss, and the ff run did not finish within the bench's limit. Those blocks
are replaced, and ``make loop-corners`` has not yet been run on the repaired
ones.
