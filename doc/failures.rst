Design failures
===============

Each entry is a failure met while building Lipsq, with its cause and the fix
now in the design or its benches.

Clock path
----------

Tap buffer delay mismatch
   A DC-coupled ratioed first stage (nmos_lvt 32 fins, pmos_rvt 8 fins) gave a
   rising-delay sigma of 0.17 ps against 0.15 ps. On a fast rising edge the
   input NMOS alone sets the threshold. More fins on that device brought it
   to 0.12 ps.

Tap buffer duty cycle
   With a DC-coupled input the duty cycle moved from 48.0 to 52.6 % as the
   tap's high level (the ring supply) moved from 0.45 to 0.6 V, and from 46.6
   to 54.0 % over corners, because a fixed threshold met a tap whose midpoint
   follows VRING. The input is now AC-coupled (20 fF) into an inverter
   self-biased at its own threshold through 100 kOhm, and the duty cycle stays
   within 50.1 to 50.6 %. The cost is a 3.4 fF load on each tap and a bias
   that needs about 10 ns to settle, so benches measure after 10 ns.

Quadrature divider slave slower than master
   The slave latch was fed from the held master node, which made its latency
   5.7 ps longer and put Q 90.29° after I at 625 MHz. The slave is now fed
   from an inverter copy of the master, and the two latencies are 31.8 and
   31.0 ps.

TSPC output duty
   The state node rose slower than it fell, so DIV8 stayed high 6 ps longer
   than low and skewed I against Q. The output pull-up went from 2 to 4 fins.

Operating point of divider benches
   The floating TSPC nodes stopped the operating point at ff even with
   .ic on them. The divider benches set .ic on each state node and start
   with uic.

Detectors
---------

Dead-zone step in the merged detector
   With plain drain switches, the idle source drain sat at a rail and dumped
   its charge into VCTRL at every turn-on, which put a step at ±td in the
   skew characteristic (outer lines crossing zero at ±21 ps against an inner
   break near ±12 ps). The unit source and sink are now always on and steered
   between VCTRL and a diode dump near VMID.

Steering switches both off
   lvt switches driven by a NAND3 were both off at the gate crossing, and the
   source drain swung to 0.63 V. The switches are now slvt with 8 fins, the
   inputs are buffered, and the window gate is a NAND2.

Slow window edges
   The first cut (NAND3 windows, a three-inverter delay) gave td of about
   10 ps and an inner-to-outer slope ratio of 2.6. A faster dump or switch
   drive made the ratio worse (2.5 to 3.0), because the dump let go before
   VCTRL took the current, so the slow 2-fin dump inverter stays.

Near-lock slope above twice the outer slope (open)
   The slope within ±td/2 is 2.30 times the outer slope at tt (2.35 at ss,
   2.26 at ff) where the plan expects 2. The 15 ps windows are too short for
   the switched current to settle. A model built from Ip and td alone would
   be 13 % low near lock, so the model must take the measured inner slope.

UP source out of headroom (open)
   The unit PMOS loses 18 % of its current from VCTRL 0.20 to 0.45 V at ss,
   where only 0.215 V is left across it. The mean of UP and DN stays within
   5.4 %, but the UP current alone spreads 20.7 % at ss and 10.3 % at tt
   against 10 %. It needs a non-unit output device or a local mirror.

Frequency detector leakage
   lvt drain switches leaked 23 nA net into VCTRL at ss with the detector
   idle, over the 20 nA budget. rvt switches leak 4.95 nA, with about 2 % less
   current.

Frequency detector start state
   The detector read -100° as +260° at ss, because the PFD state depends on
   which edge comes first after the enable. Its bench now raises EN half a
   period before a REF edge. In the loop the detector can still take the long
   way round after FD_EN rises.

Behavioural loop
----------------

Operating point singular on unused outputs
   The behavioural stand-in left CK90, CK180 and CK270 driving only their
   10 fF loads, so the operating point had no DC path on them. Each output of
   the stand-in is now tied down through 1 MOhm.

Trapezoidal step collapse at a divider edge
   With the Verilog-A oscillator and filter around the transistor detectors,
   trapezoidal integration stopped at a divider edge (18.6 ns, time step
   2.5e-24 s) in the 20 ns measurement run at VCTRL 0.35 V. The behavioural
   deck now integrates with Gear, which passes. The transistor deck keeps
   trapezoidal integration.

Swapping the Verilog-A filter for the transistor filter broke nothing. Both
stages gave 1.42 ps of drift and -16.9 ps of final phase error after 200 ns at
tt (loop bench with --stage behavioural and --stage filter). These two runs
had the frequency detector replaced by a stub that holds OOR low, because the
detector was not finished then, and they used an earlier pdvi.

Transistor loop
---------------

Operating point of the whole deck fails
   Every block found its operating point alone, but the whole deck did not.
   The tap buffers sit at their switching threshold in DC, so the divider's
   clock rests at mid-rail, where its latches have no clean DC solution and
   Newton iteration fails with gmin and source stepping. The loop bench now
   holds the divider clock and outputs at logic levels (and both filter
   capacitors at the preset) while the operating point is found, and releases
   them at the start of the transient. This also sets the divider state that
   the phase-error start relies on. At ff and at -40 °C the operating point
   still failed until every node got a 1 GOhm shunt (``rshunt``), which moves
   no measured figure.

Reference node with no capacitance
   The 50 Ohm reference source drove only the gate of the reference buffer, a
   node with a time constant of femtoseconds, and the time step collapsed
   there at -40 °C. The bench now models the reference input routing as
   20 fF.

Time step collapse at cold and fast corners
   At ff, and at tt at -40 °C, the whole deck stops with a collapsing time
   step at a maximum step of 2 ps or 1.5 ps, at the first divider stage as it
   switches. Starting without an operating point (all nodes at 0) made it
   worse and also failed at tt. A run that collapses is now rerun at a 1 ps
   maximum step, and every later run of that bench stays at 1 ps. At 2 ps the
   typical loop costs about 5 s of CPU time a simulated nanosecond, and about
   twice that at 1 ps.

ff loop over the bench's time limit
   At ff the loop bench falls back to a 1 ps step in its first band-search
   run, and the 400 ns loop then takes about 80 minutes of CPU time. In the
   clean-clone sign-off run the whole ff bench had not finished after
   90 minutes and was stopped, so lock and spur have no ff figure. The
   two-run fallback of the plan (a behavioural settling run and ten reference
   cycles on transistors) is the fix, and it is not built yet.

