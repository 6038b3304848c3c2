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

Near-lock slope above twice the outer slope
   The slope within ±td/2 is 2.30 times the outer slope at tt (2.35 at ss,
   2.26 at ff) where the plan expects 2. The 15 ps windows are too short for
   the switched current to settle. A model built from Ip and td alone would
   be 13 % low near lock, so the model must take the measured inner slope.

UP source out of headroom
   The unit PMOS loses 18 % of its current from VCTRL 0.20 to 0.45 V at ss,
   where only 0.215 V is left across it. The mean of UP and DN stays within
   5.4 %, but the UP current alone spreads 20.7 % at ss and 10.3 % at tt
   against 10 %. It needs a non-unit output device or a local mirror.

UP source at 13 uA
   A DC run at 13 uA still spread 8.2 % at tt and 15.8 % at ss over VCTRL
   0.20 to 0.45 V, with the unit source near triode at 0.45 V. The UP source
   is now a 48-fin local mirror from INB with a 16-fin slvt cascode, and DN
   the mirrored form. Both stay within 4.6 % at every corner.

Cascode folded into the switch gate
   The first cascoded UP source shared the switch gate, which reached its
   bias only slowly, so the window shrank (td 8 ps, 5 ps offset). The cascode
   is now a device of its own.

Frequency detector leakage
   lvt drain switches leaked 23 nA net into VCTRL at ss with the detector
   idle, over the 20 nA budget. rvt switches leaked 4.95 nA, and 9.0 nA at ff
   and 125 °C against the later 14 nA budget. 40 nm rvt switches leak 3.1 nA.

Frequency detector start state
   The detector read -100° as +260° at ss, because the PFD state depends on
   which edge comes first after the enable. Its bench now raises EN half a
   period before a REF edge. In the loop the detector can still take the long
   way round after FD_EN rises.

Detector delay set by the wire estimate
   td came from two 2-fin inverters per path whose loads were mostly the
   0.15 fF wire estimate. With every wire load doubled, td rose from 19.0 to
   24.9 ps at ss, the detector gain fell from 3.84 to 3.68 µA/rad and the
   model's bandwidth at 250 MHz fell to 5.93 MHz against 6. Each chain is now
   a 4-fin stage driving an 8-fin stage, which drives the window gate and a
   4-fin gate load, so gate load sets td: 13.4 ps at tt and 15.7 ps with the
   wires doubled. The bandwidth at ss is 6.59 MHz, and 6.37 MHz doubled. A
   chain without the gate load put tt near 10 MHz, and one with an 8-fin load
   left ss at about 6.18 MHz doubled.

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

Current path
------------

Coarse current followed temperature and supply
   The first coarse current, (VDD - VSG)/R, rose with temperature and supply,
   and the ring drifted 14.8 % from -40 to 125 °C at a fixed band. The
   coarse reference is now the difference of an lvt and an slvt gate voltage
   over a resistor, with cascodes that keep the supply out of it. Short slvt
   shunts in the followers still moved IRING 31 % over temperature, until
   long lvt shunts and 80 nm tails replaced them.

Coarse filter that did nothing
   The filter resistor was written as 1M, which SPICE reads as 1 mOhm. It is
   now written 1meg.

Leakage through the coarse filter
   A pull-up on ICOARSE leaked through the 1 MOhm filter resistor when hot
   (-14 mV, -20 % of the current), and gate leakage of about 2 nA offset the
   line by 1 to 3 mV. The resistor is now 150 kOhm with 80 pF, and the
   disable lifts the diode node inside bias instead.

Bandwidth short at the slow corner
   The model put the bandwidth at 5.81 MHz at ss and a 250 MHz reference,
   against 6 MHz. Its factors, measured at the 312.5 MHz band of each corner
   with ``make loop-gain``, reproduce the shortfall (0.755 of tt at ss): the
   ring's d ln f/d ln IRING (0.900 of tt), the fine path's gain times Rvi
   (0.882), the detector slope (0.957) and the band frequency (0.957). Most
   of it is temperature, because at tt the fine gain falls from 128.6 %/V at
   -40 °C to 96.9 %/V at 125 °C, while Ip was a fixed share of IRING. The
   replica's diode is now 13 lvt and 5 slvt fins fed at 5/277 of IRING, so
   Ip/IRING rises 10 % at 125 °C and falls 7 % at -40 °C. A stronger tilt (4
   lvt and 9 slvt fins) widened the corner margins but gave 5.63 MHz slow and
   cold and 10.00 MHz fast and hot.

Boost legs during the Bias step
   slvt switches of the boost legs leaked 3 uA into the diode node at 125 °C.
   Balanced legs with lvt and rvt switches leave about 0.1 uA, which still
   keeps the coarse current 0.96 % short of settled at the end of the Bias
   step at ss (open). Releasing the legs before the filter switch opened
   kicked the node by 0.2 V, so the release now trails it by two gates.
   With 6 % more IRING after the drift repair, the Bias step ended 0.6 %
   short at tt with the sink at exactly 80 times Nnc. The boost sink is now
   1206 fins, and the step ends 0.21, 0.29 and 0.12 % from settled at tt, ss
   and ff, so the ss row is met. J0 floated while disabled and the EN-low
   operating point failed at ff, so an sram switch now holds it low.
   Two earlier tries at the switch between the legs and the diode node, run
   with ``benches/current_path.py --skip-ring`` at ss, tt and ff, made ss
   worse, so the error is not that switch's off leakage alone: rvt switches
   of 192 fins gave 2.20, 0.47 and 0.24 %, and lvt switches of 384 fins
   5.13, 0.30 and 0.24 % (0.98, 0.40 and 0.24 % as built). Both were undone.

Preset of C1
   A preset switch on VCTRL alone cannot bring C1 to VMID within the 128 ns
   Bias step, because Rz·C1 is 166 ns. A second switch on C1's node does.
   slvt preset switches leaked 7 to 11 nA at 125 °C, so both are lvt.

VMID lifted by its own switch
   Off leakage of the fast divider's PMOS switch lifted VMID by 8 to 16 mV at
   ss. The switches are now rvt at the top and lvt at the bottom, matched in
   ratio on both dividers.

Supply step through output conductance
   A 20 mV supply step moved IRING by 1.3 % until the slow compensation caught
   up. A third of the VMID capacitor now returns to VDD, which cancels it.

Fine path gain at ss
   With Rvi of 785 Ohm the follower gm·Rvi was 3.2 at ss. The followers run
   at twice the current with 40 nm inputs and 80 nm sinks, which gives 13.6
   at ss and 31.8 at tt. The loop-gain factor still falls about 26 % at ss,
   so the bandwidth there is 5.37 MHz at a 250 MHz reference (open).

Detector current against the plan's 13 uA
   With Ip at 13.4 uA the model put the closed-loop bandwidth at 11.06 MHz at
   a 312.5 MHz reference, because the fine gain came out 1.27 times the
   plan's and the detector slope near lock is 1.19 Ip/pi. The replica's INB
   diode is now 5 fins against the 4-fin units, for Ip of about 10.7 uA and
   8.79 MHz.

Coarse reference under mismatch
   With 15 mV/√nfin on every device of bias and ringsrc, the ring bench over
   20 fixed seeds gave the figures below for the threshold-step reference
   (``signoff sim signoff/lipsq.toml ring`` at each corner, schematic with
   the ring as its load line). Each row is taken at the mean less or plus
   three sample sigmas.

   .. list-table::
      :header-rows: 1

      * - Figure (limit)
        - tt
        - ss
        - ff
      * - Lowest frequency (at most 4.0 GHz)
        - 3.27
        - 2.15
        - 5.01
      * - Highest frequency (at least 5.0 GHz)
        - 5.42
        - 4.24
        - 7.48
      * - Least band overlap (at least 3 %)
        - -6.40
        - -10.02
        - 0.04
      * - Band 15 at 0.20 V, temperature and supply ends (at most 4.0 GHz)
        - 3.27
        - 2.17
        - 5.12
      * - Band 0 at 0.45 V, temperature and supply ends (at least 5.0 GHz)
        - 5.15
        - 3.86
        - 7.25
      * - Drift -40 to 125 °C (at most 1.7 %)
        - 12.38
        - 12.58
        - 11.43
      * - Hold margin (at least 0 %)
        - -22.12
        - -20.57
        - -19.98
      * - Bias step from settled (at most 0.5 %)
        - 19.53
        - 13.50
        - 24.99
      * - Sigma of IRING (at most 1.8 %)
        - 22.16
        - 16.47
        - 23.70
      * - Sigma of the tilt of IRING (at most 0.22 %)
        - 5.47
        - 6.93
        - 5.20

   The reference puts a threshold step of about 62 mV across Rref and
   mirrors it through 8- and 10-fin devices, so one sigma on the 8-fin
   diode moved IRING by 15.6 % (Design review, finding 49). Its temperature shaping comes from the
   off-state current of a 104-fin p-channel device and two sram diodes below
   threshold, which every offset moves, so the tilt spreads as well. The 80
   boost legs of the Bias step do not carry the offsets of the diodes that
   hold the gate line afterwards, so each seed ends the step at its own
   distance from settled. The fix is a redesign of the coarse reference for
   the sigmas of the budget, and the rows stand in signoff/pending until
   then.

VCTRL-side follower at a mirror gain of 2
   With the fine mirror cut from 6 to 2 (Rvi 262 Ohm) the VCTRL-side
   follower failed at both window ends in DC runs at tt. At 0.20 V its shunt
   carried 1.08 mA and lifted D1 to within 26 mV of S1, and at 0.45 V and
   -40 °C its tail on the coarse gate line had 67 mV left, so the gain fell
   to 16 % of the centre. The tail now runs in weak inversion from its own
   diode, and the shunt is a wide 20 nm slvt device.

Long VMID-side shunt at 600 fins
   A 320 nm shunt of 600 fins lifted D2 to within 50 mV of S2 at 125 °C and
   VCTRL 0.45 V, which crushed the input device, and the gain there was 0.85
   of the centre. The shunt and its copy now have 2000 fins.

Temperature slope lost with the long channels
   With a 320 nm shunt and copy, IRING's rise from -40 to 125 °C at a fixed
   VCTRL fell from 4.2 to 2.0 to 2.8 %, because part of it had come from the
   drain-induced barrier lowering of the 40 nm shunt. 127 slvt fins in the
   fine mirror's diode restore 4.2 %. IRING still bends more over
   temperature than before, and the ring bench's drift at tt is 1.45 %
   against 1.06 % (open).

Mirror at 320 nm
   A 320 nm fine mirror lost gain at VCTRL 0.45 V when hot (0.83 of the
   centre), and a DC deck with 35 copies of bias and ringsrc failed its
   operating point at -40 °C with a NaN in gmin stepping. The mirror is
   240 nm long.

Follower bias degenerated without the tail's bias
   Degenerating the follower-bias sinks raised their gate line, so the
   undegenerated sink that biases the VCTRL-side tail drew 125 uA and the
   tail 3.8 mA. The figures of that round were void. That sink is now
   degenerated in proportion, for 32 uA and a tail of 1 mA.

Temperature slope from an input offset
   Unequal densities of the two input devices give an offset that rises in
   proportion to temperature. Used for IRING's slope, its current through Rvi
   starved the VCTRL-side shunt when hot, and the gain at VCTRL 0.45 V at ss
   fell to 0.68 of the centre. The slvt fins in the mirror diode give the slope
   instead.

Bend of the temperature slope with 80 nm shunts
   80 nm shunts cut IRING's bend over temperature by up to 0.57 %, but to
   keep IRING, its gain and its slope they needed a mirror of 1.6, Rvi of
   193 Ohm, an input offset and 2.16 mW. The 1 mA tail could not carry the larger
   current of Rvi, and the gain at VCTRL 0.45 V fell to 0.76 of the centre at
   tt and 0.55 at ss. Not taken.

ringsrc noise at ff
   The model bench puts ringsrc_noise at -89.4, -89.8 and -87.9 dBc/Hz at tt,
   ss and ff against -90. ringsrc's own noise power fell by about 4.7 dB, but
   at ff the bias block's coarse filter resistor is 40 % of what remains.
   Open.

Detector replica against the 1.5 % budget
   A diode that sets a detector unit's gate line to 1.5 % sigma needs about
   1 mA at the unit's density, and a 4-fin unit's own 7.5 mV of threshold
   sigma moves Ip by 12 to 15 % at -40 °C. Within 2 mW the replica is three times and the IPB diode
   twelve times the previous size, and Ip spreads 3.0 % (INB) and 5.9 %
   (IPB) sigma at 25 °C from ringsrc's offsets. Open.

Ring
----

Stable stopped state
   The eight main inverters form one loop of eight inversions, which has a
   static solution that latches of a third of the main pair do not remove.
   Each tap now also gets an inverter from the stage two back, and
   feed-forward plus latch outweigh the main pair by an eighth, so the
   common-mode state has no stable point. The ring is 14.7 % faster.

Slow start after a supply ramp
   The feed-forward adds output conductance but no gain, so the ring needs
   VRING near 0.30 to 0.35 V to leave its midpoint, and the new current path
   holds VRING at 0.2 to 0.28 V for 10 to 20 ns after a supply ramp. Counted
   from VRING reaching half its settled level, ``make ring-start`` still finds
   four of six ramp and BIAS_EN starts at ff over 200 stage delays. The ring
   bench counts from IRING reaching half its value and passes all four starts
   at every corner. Main 96, feed-forward 60 and latch 48 fins would start
   faster and have not been run over the starts.

Band centring on the new current path
   The coarse current now follows 1/R, so the frequency follows 1/(R·C) over
   the passive spread. The fixed load went from 84 to 112 fF and the bank
   step from 13 to 17.8 fF, which keeps band 15 at 0.20 V at most 3.43 GHz
   and band 0 at 0.45 V at least 5.32 GHz at every process, temperature and
   supply end. The temperature shaping was set on the earlier ring, and the
   drift at the 5.0 GHz band was then 3.74 % at tt and 4.94 % at ff.

Drift over temperature after the re-centring
   The threshold-step reference tilted IRING 2 to 4 % more at fast process
   and high supply than at slow process and low supply (7.7, 5.8 and 8.8 %
   from -40 to 125 °C at tt, ss and ff, ``make bias-tilt``), while the ring
   at a fixed current slows most at ss. About 130 variants of fin ratio,
   gate length, flavour and Rsup kept ss about 2 points below tt. Two sram
   diodes from TS into Rref now add a current that grows hot, at high supply
   and at low threshold (0.1 to 1.4 µA at tt against about 15 µA), with 14
   slvt fins and 3.62 kOhm in the reference. IRING is about 6 % higher, the
   5.0 GHz band moved from 3 to 4 at tt and from 9 to 10 at ff, and the
   drift is 1.09, 0.62 and 0.68 % (ring bench, schematic). A try with 13
   fins and 3.72 kOhm at the old level drifted less but failed the ss Bias
   step (1.27 %) and the ss ramp start. The sram pair's current is
   exponential in its threshold, and the kit has no mismatch model, so only
   its corner spread is covered.

Search for a new coarse reference
---------------------------------

These entries come from the search for a reference that replaces the
threshold-step reference of ``bias``. The amplifier candidates below were
dropped for the self-biased reference of the last entries, which is the one
in ``circuits/bias.sp``. The amplifier candidates and their DC, mismatch and
Bias-step runs were made with the
ringsrc of the fine mirror of 6, VRING held at 0.40 V (or the ring as 38 Ohm in the Bias-step
runs) and VCTRL at 0.325 V.

VMID from the reference divider
   With VMID a second tap of the same diode as VREF, a rise of VREF with
   temperature also raises VMID, and VMID enters IRING at -2.2 /V (tt, 25 °C,
   against +1.7 /V for VCTRL), so IRING tilts by only 0.28 of the VREF tilt.
   The +4 % of IRING from -40 to 125 °C then needs VREF to rise 14 %, while
   an nmos_lvt diode that leaves its feed device in saturation rises at most
   8.7 % (3 µA a fin at l = 640 nm, 0.57 to 0.62 V at tt). The later
   candidates take VMID from a diode of its own, and the two diode densities
   set the tilt.

Amplifier input pair at the reference level
   A pmos_slvt pair with its inputs at VREF (0.33 V) left its drains 24 and
   74 mV below its tail at 125 °C, so the amplifier's offset reached 38 mV
   and IRING fell 8 % from -40 to 125 °C at tt. The later candidates use an
   nmos_lvt pair in weak inversion whose reference input is the VREF diode
   node NV itself, with its tail a copy of that diode.

Latched state with a degenerated mirror
   A PMOS mirror load degenerated by 1.2 kOhm limits what it can source, so a
   second operating point appeared with the gate line at 0.04 to 0.19 V,
   VR at 0.59 to 0.69 V and IRING of 7 to 24 mA, and the operating point
   landed there at most temperatures of tt, ss and ff. The later candidates
   use a plain mirror of 600 fins at l = 640 nm.

Start-up too weak for the Bias step
   A start-up that pulls the gate line down while VR or NV is low moved the
   80 pF filter by only 0.11 V in 25 ns, and IRING at the end of a 102 ns
   Bias step was 81 % short at tt. A feed of NV that runs only while SETTLE
   is high and the gate line is still above about 0.4 V brings NV up at
   once, and the boost then slews the filter in about 15 ns at tt and 30 ns
   at ss.

Boost overshoot
   A boost amplifier with a tail of 400 fins drew up to 9.7 mA and pulled
   the gate line 11 to 44 mV past its settled value before its release at
   tt. A tail of 128 fins with the NV feed above ends the boost within 1 mV
   at tt.

VMID fast path through series switches
   A fast copy of the VMID branch switched in at its source and drain held
   VMID 6.1 mV low during SETTLE (0.3114 against 0.3175 V at tt), because the
   switches lowered the copy's current. Switching the copy's gate instead
   keeps its density equal to the normal branch's, and VMID then differs by
   under 0.1 mV.

Filter resistor drop from ringsrc gate leakage
   The ringsrc devices on ICOARSE leak 1.6 nA (tt), 3.5 nA (ss) and 0.8 nA
   (ff) into it, so the settled ICOARSE sits 0.23, 0.58 and 0.10 mV above the
   amplifier's gate line, while the Bias step ends with the filter shorted.
   That alone made the step end 0.23 % from settled at tt, and the same
   drop is worth about 0.5 % at ss. A resistor from the gate line to the gates of the gate-line
   devices, in the ratio of their fins to the ringsrc fins and shorted
   during SETTLE, cancels it to within 8 µV, but at 426 kOhm the operating
   point stopped converging at 16 of 27 corner, temperature and supply
   points. With 2977 dummy gate fins on that node and 47.6 kOhm the residual
   is within 0.06 mV. The dummies, with source and drain at VDD, leak about
   1.26 times as much per fin as the ringsrc devices, so the resistor is
   scaled by that measured factor.

Coarse current spread of the amplifier reference
   One-sigma runs on each bias device at tt (a 400-fin gate-line device at
   2.35 µA a fin, a 44-fin feed of a 200-fin VREF diode, 600-fin pair and
   mirror) put the bias share of IRING at 1.42 % at -40 °C and 1.09 % at
   125 °C, with a 0.41 % tilt, against about 1.3 %. The gate-line device
   gives 1.05 %, the VREF feed 0.64 %, the pair 0.35 and 0.33 %, the VREF
   diode 0.33 % and the VMID feed 0.31 %, at 0.93 mW. More fins on the two
   feeds cost 2.35 µA each. Open.

Operating point of the amplifier reference
   The candidates with the amplifier, the boost, the VMID fast path and the
   leakage compensation converge at every corner, temperature and supply in
   some sizings and fail in others that differ by a few sizes (for example
   the amplifier tail at 500 fins, which converges, against 625 fins with
   the VREF diode at 250 instead of 200 fins, which does not). The failures
   name internal nodes of the dummy gates or the enable inverters, and a
   deck of 21 mismatch copies did not converge with the best candidate.
   Open.

Bias step at the slow corner
   The best candidate (tail 500 fins) settles the shorted filter with the
   amplifier alone at a time constant of 10.8 ns at tt, 22.6 ns at ss and
   4.4 ns at ff. The boost releases about 34 ns into the step at ss, about
   2 mV from the amplifier's own balance, so a 102 ns Bias step ends 0.42 %
   short at ss (0.14 % at 128 ns), against 0.002 % at tt and 0.02 % at ff.
   Open.

Ring bench with the best candidate
   The ring bench at tt with the best candidate in place of the
   threshold-step reference gave a drift of 1.79 % against 1.7 % (band 4 at
   4.743, 4.790 and 4.829 GHz at -40, 25 and 125 °C), because its IRING
   rises 5.3 % from -40 to 125 °C with VRING held, against 4.2 % for the
   threshold-step reference. The supply-ramp start gave no full-swing cycle
   in its window, the other three starts ran, the Bias step ended 0.002 %
   from settled and the hold margin was 2.80 %. Open.

Self-biased reference with a driven sink
   The first self-biased candidate drove the gate-line diode's sink with
   16 fins degenerated by 1.5 kOhm, so Y sat at 0.57 to 0.59 V and left the
   feed of Nm1 0.08 V of drain voltage at ss. Nm1 then ran short of current,
   VREF fell to 0.31 V at ss against 0.33 V at tt, and the coarse share fell
   9 % from -40 to 125 °C. A sink of 64 fins over 0.08 V puts Y at 0.41 V.

Short reference device
   A 400-fin reference device at l = 80 nm, at the density of the ringsrc
   copies, moved IRING by 1.27 % at -40 °C for one sigma of its own offset
   (DC, tt), and its feed of Nm1 another 0.95 %, against a budget of about
   1 % for the whole block. The reference device is now 1200 fins at
   l = 320 nm (0.63 %) and the feed 400 fins at l = 320 nm over 76 mV of
   degeneration (0.12 %), both for less current than before.

Tilt against the density of Nm1
   Nm1 sets the temperature tilt through its density, about 0.16 % of IRING
   for each fin at 114 fins. At 150 fins (l = 640 nm) IRING fell 0.1 % from
   -40 to 125 °C at tt, at 100 fins it rose 14 %. 114 fins at l = 320 nm give
   4.0 % at tt and 3.7 % at ss, about what the threshold-step reference gave,
   but 5.0 % at ff against 3.0 %, so the ring bench's drift at ff is 2.70 %.
   Open, see the datasheet.

Start-up against the boost diodes
   A start-up that pulls the gate line down while X is low fought the 24
   boost diode legs, which conduct as soon as the line falls, so the line
   fell only 0.15 V in 127 ns and IRING was still zero at the end of the
   Bias step at tt. The start-up now lifts Y through a 32-fin switch, the
   sinks then pull the line down, and the loop settles within about 50 ns.

Tilt moved by the wider sink
   Widening the gate-line diode's sink from 64 fins over 800 Ohm to 160
   fins over 200 Ohm, for drain voltage at ss with fast passives, lowered Y
   from 0.42 to 0.31 V and raised IRING's rise from -40 to 125 °C by about
   1.1 % at every corner (DC, VRING held), which took the ring bench's drift
   at tt to 1.77 %. Nm1 at 128 fins instead of 114 brings the rise back to
   3.5 % at tt and the drift to 1.38 %.

Loop kept alive after BIAS_EN fell
   The boost's control followed the filter switch's, which is closed while
   disabled, so BIAS_EN falling switched the 24 sink legs on and the loop
   held IRING at 2.2 to 4.6 mA at tt and ss with fast passives (review
   finding 86). The boost now runs only while BIAS_EN is high, and IRING
   falls to a few µA within 1 µs.

Bias step judged at the slower reference
   The ring bench ended the Bias step at 128 ns, 32 cycles at 250 MHz,
   while at 312.5 MHz it lasts 102.4 ns, and one seed at ss was 0.67 %
   from settled there on the first self-biased netlist (review finding 91).
   The bench now ends it at 102.4 ns.

Bias step left by the gate leakage
   With the new reference the Bias step ended 0.26 % (tt), 0.41 % (ss) and
   0.14 % (ff) above the settled current, because the ringsrc gate leakage
   lifts ICOARSE above the gate line across the filter resistor once it
   opens. A resistor of 48 kOhm between the gate line and the gates of the
   reference device and its feed, shorted in the Bias step and bypassed by
   10 pF, carries their own leakage and lifts them alike. The step then
   ends within 0.05 % of settled at -40, 25 and 125 °C at tt, ss and ff.

Fine range at the slow corner
-----------------------------

These entries come from widening the fine range of ``ringsrc`` to meet the
hold ledger at ss, where the present design leaves -1.28 %. Neither
candidate is in ``circuits/ringsrc.sp``. Each one kept IRING at VMID within
1.6 % of the present design, in DC runs of bias and ringsrc with the ring as
38 Ohm (schematic), and lowered Ip by about the factor by which the fine
range rose, so that Kvco·Ip stays where it is. The loop filter is
unchanged. The table gives the ring bench (schematic, 20 mismatch seeds, each row at
the mean less or plus three sample sigmas) and the model bench (model
fitted to the schematic), with the figures at tt, ss and ff in that order.
The bandwidth pairs are the least and the greatest over both reference
ends.

.. list-table::
   :header-rows: 1
   :widths: 31 23 23 23

   * - Figure (limit)
     - Present design
     - Mirror of 2.5
     - Mirror of 2.65, 60 slvt diode fins
   * - Least fine range (%)
     - 12.67, 9.36, 14.69
     - 16.07, 11.66, 19.00
     - 16.64, 11.98, 20.08
   * - Hold margin (at least 0 %)
     - 1.07, -1.28, 2.35
     - 2.74, 0.83, 4.81
     - 3.98, 0.55, 6.67
   * - Drift (at most 1.7 %)
     - 1.46, 1.57, 2.70
     - 2.43, 1.03, 3.68
     - 1.56, 1.67, 2.85
   * - Sigma of the tilt (at most 0.22 %)
     - 0.29, 0.28, 0.30
     - 0.34, 0.33, 0.36
     - 0.35, 0.34, 0.38
   * - Bandwidth (6 to 10 MHz)
     - 7.49 and 9.42, 6.74 and 8.48, 7.50 and 9.08
     - 7.41 and 9.31, 6.17 and 8.58, 7.25 and 8.75
     - 7.44 and 9.36, 6.15 and 8.55, 7.43 and 8.99
   * - Phase margin (at least 55°)
     - 68.0, 66.9, 66.4
     - 68.0, 66.8, 66.1
     - 68.0, 66.9, 66.3
   * - Ringsrc noise at 1 MHz (at most -90 dBc/Hz)
     - -89.65, -90.09, -87.80
     - -88.30, -88.47, -86.88
     - -88.14, -88.30, -86.71
   * - Supply step (at most 45°)
     - 32.5, 5.7, 42.5
     - 43.6, 14.2, 55.8
     - 44.7, 15.9, 56.8
   * - Jitter (at most 4 ps)
     - 1.15, 1.34, 1.12
     - 1.36, 1.57, 1.35
     - 1.38, 1.60, 1.38

Fine mirror of 2.5
   The fine mirror's output went from 1894 to 2368 fins, the coarse copy
   from 1108 to 986 fins and the replica's coarse part from 60 to 44 fins,
   for Ip of about IRING/415 at tt. The hold margin at ss rose to 0.83 %, but
   the drift at tt rose to 2.43 %, because the fine share's own rise with
   temperature now weighs more in IRING. In the DC runs the tilt of IRING
   at VMID from -40 to 125 °C went from 3.44, 3.50 and 4.08 % to 4.62, 4.64
   and 5.34 % at tt, ss and ff. The supply step at ff reached 55.8°, and
   the ringsrc noise rose by 0.9 to 1.6 dB.

Fine mirror of 2.65 with fewer slvt diode fins
   The mirror diode went from 700 lvt and 127 slvt fins to 830 and 60, which
   brought the tilt back to 3.47, 3.61 and 4.08 % in the same DC runs, and
   the output to 2508 fins for a gain of 2.65. The coarse copy had 950 fins
   and the replica 41 and 109 fins, for Ip of about IRING/425 at tt. The
   hold ledger was met at every corner, with 0.55 % at ss, and the drift at
   tt came back to 1.56 %, but the drift at ss rose to 1.67 %. The supply
   step at ff reached 56.8°, and the ringsrc noise rose by 1.1 to 1.8 dB, so
   the candidate was not taken.

Supply step and noise that grow with the fine range
   The model bench takes the supply step from the static pushing, whose
   larger term is VMID's. VMID is 0.465 of VDD, and the fine path turns a
   move of VMID into IRING just as it turns a move of VCTRL, so the pushing
   grows with Kvco while the lower Ip holds the bandwidth, and the phase error
   grows with it. The pushing at ff went from -2.51 to -3.18 GHz/V with the
   mirror of 2.5. The rest of the current path pushes the other way. With
   the VMID input of ringsrc held at 0.308 V, IRING at ss and 125 °C
   rose 3.5 % from 0.665 to 0.735 V instead of falling 2.3 % (DC runs as
   above), so a VMID that does not follow VDD needs the rest of the path to
   push less as well. The largest noise sources, the VMID-side shunt
   and its copy, run in weak inversion at about 0.3 µA a fin, and twice
   their length lowered their noise by only 7 % (DC exploration as above),
   so at a fixed power the noise grows with the mirror gain. Open.

Lower mirror gain with more current
   A DC and .noise exploration with a mirror gain of 1.6, Rvi of 174 Ohm, the
   VMID-side tail at 457 fins and the VCTRL-side tail at 5000 fins held the
   relative noise of IRING at 1 MHz to -156.5, -157.0 and -155.3 dB at tt,
   ss and ff, against -156.4, -156.5 and -155.4 dB for the present design
   (the DC runs above, with .noise). It raised the own power of ringsrc
   from 1.98 to 2.53 mW at tt in the same deck, and its fine share at ss was
   ±18.9 % against ±20.8 % for the mirror of 2.5, because the followers'
   gm·Rvi falls with Rvi. It was not run on the benches.

Loop bench
----------

Fitted ring with two operating points
   The first fitted ring drew a current quadratic in VRING, which has a
   second root at a negative VRING. The operating point of the settling deck
   landed there (-0.26 V), and the run went on with the oscillator clamped at
   its floor. The fit is now a power law of VRING for both current and
   frequency, which is monotonic.

Time step at the reference input
   A 50 Ohm source on 20 fF (1 ps) at the reference input made Newton fail at
   reference edges whenever the largest step was 4 ps or more, with trap or
   Gear integration, and also with the reference buffer alone. The bench now
   feeds the reference through 500 Ohm and 40 fF of routing. The whole deck
   still collapses at 4 ps, at the detector enable and at band-bit lines, and
   the settling deck at 5 ps, so both run at 2 ps and fall back to 1 ps. The
   1 GOhm shunts that the whole deck needs for its operating point at ff
   also made the settling deck collapse, so that deck runs without them.
   trap damping (xmu 0.4), a larger chgtol, trtol or itl4, and KLU moved the
   collapse but did not remove it.

Time step collapse outside this design
   The collapse is not in a node of Lipsq. A lone TSPC stage clocked by a
   5 GHz pulse collapses at a 10 ps largest step (0.33 ns into the run, at its
   input stack node), and two 2-fin inverters driven by a sine collapse at
   10 ps as well. Newton then fails at every step size down to 1e-23 s,
   even with 100 iterations a step, while the same circuits pass at 3 ps. The
   node that ngspice names (refclk, vlogic) is often a source node, so it
   says nothing about the cause. Larger tolerances, Gear, KLU, a larger
   stack capacitance and swapped stack devices all failed the same way.
   In the ff settling run the collapse also depends on the exact sequence of
   steps: Gear at 2 ps stopped at 6.3 ns, while trap at 2 ps and Gear at
   1.5 ps ran the whole 264 ns (641 s and 869 s of CPU against 1713 s at
   1 ps). Gear at 1.5 ps gave the same drift as at 1 ps (0.889 against
   0.883 ps) and trap at 2 ps did not (1.041 ps), so the settling run now
   falls back from 2 ps to 1.5 ps with Gear, and to 1 ps only after that.

Behavioural detector short of the measured gain
   The behavioural loop modelled pdvi as gates with Ip and td, which gives
   Ip/π near lock (3.72 uA/rad at tt) against the 4.53 uA/rad that pdvi
   measures and that the bandwidth rows use. Its clocks also take about 20 ps
   for an edge at 250 MHz, so the plain gates ran at 3.14, 3.09 and 3.15
   uA/rad at tt, ss and ff, 65 to 76 % of the measured gain. The gates now run
   on a shorter delay with an inner pair of windows, fitted to the measured
   inner slope and td on the deck's own edge shape, and the model bench runs
   the clocks with edges of about 3 ps. At the old edges no gates can hold the
   measured slope, and the fit says so.

Model agreement from a mean offset
   The model's step response took the ring's offset as the mean CK0
   frequency over the cycles in lock, less 5 GHz (4.27, 1.34 and 4.94 MHz at
   tt, ss and ff). The loop was still pulling the ring in after the handover,
   so that mean mixed the loop's own transient into the offset (agreement
   14.4, 1.3 and 25.0 %). An offset fitted so that the model follows the
   pre-step errors gave 6.4, 2.3 and 11.2 %, but such a fit also absorbs any
   error of the model's gains, so it was dropped. The offset
   now comes from the anchor run with the detectors held off, at the
   handover VCTRL: 3.48, 0.34 and 4.46 MHz, and 6.9, 11.5 and 19.6 % on the
   transistor runs of the clean-clone sign-off.

CPU time of the loop decks
   In the clean-clone sign-off the settling run cost about 3 s of CPU time a
   simulated nanosecond and the transistor run about 11 s, against 3.7 s for
   the first transistor loop. Short runs at tt, each alone on a core, showed
   where it goes. Both decks take every step at the 2 ps largest step, none
   rejected, and the device models take about 90 % of the time. The settling
   deck (257 FinFETs and the fitted ring) needed 2.25 Newton iterations a
   step and 2.0 s a nanosecond. The transistor deck (438 FinFETs) needed 3.5
   iterations a step and 7.6 s a nanosecond with the detectors held off. Its
   iterations did not move with abstol, vntol or Gear, so they are set by the
   ring's switching. The first transistor loop had about 370 devices, and
   the same run costs up to twice as much with every core busy. The rest is
   the step. Between edges the settling deck is quiet, but any largest step
   above 2 ps failed: at 10 ps about 20 ps after the first divider edge and
   at the detector enable, at 4 ps after 32 ns. Both are the collapse of
   Time step collapse outside this design, which only a short step into an
   edge avoids.

   The settling deck now runs at a 20 ps largest step and keeps 1.5 ps from
   just before each edge until the detectors have answered it. The fitted
   ring bounds the step around its own divided edges (``$bound_step``), and a
   guard model (``lipsq_step_guard``) does so while REFCLK, the buffered
   reference or PD_EN moves. With 2 ps through the edges, the 80 cycles at tt took 43,281
   steps and 211 s, and gave 0.6256 ps of drift against 0.6268 ps at 2 ps
   throughout. At ff the edge step matters. The phase error of the same
   settling deck moved by up to 1.7 ps between 2 ps and 1 ps through the
   edges (drift 1.24 and 1.59 ps), and by 0.34 ps between 1.5 ps and 1 ps,
   while 20 ps between the edges moved it by 0.32 ps at most against 1.5 ps
   throughout. A window that let the step grow 100 ps after a divider edge
   collapsed at ss, where the detector still switched, so the ring holds the
   short step 150 ps after its edges and the guard about 220 ps after the
   reference. A guard on the buffered reference alone let the step collapse
   at tt on the reference buffer's input, 44.7 ns into the run, so the guard
   also watches REFCLK (schematic, settling runs).

Slow tail of the settling run
   From its 10° start at tt the settling run pulls in to -13.0 ps by cycle
   37 and then relaxes toward about -3.3 ps with a time constant near 210 ns,
   close to R·C1 (166 ns). The tail is the charge that the pull-in leaves on
   C1, so neither the preset nor the detector offset sets it. The fitted ring
   at the preset ran at 4.99997 GHz with the detectors held off (6.5 µV of
   VCTRL from lock), and the first phase error was 89.09 ps against 88.89 ps.
   The drift over the last ten cycles is 1.30, 1.16, 0.85, 0.77 and 0.645 ps
   after 50, 60, 70, 75 and 80 cycles. At ff the pull-in reaches -19.2 ps at
   cycle 43 and recovers at 0.5 ps a cycle until about cycle 68, where it
   slows to 0.15 ps a cycle, so the last ten of 80 cycles follow that bend and
   gave 1.59 to 1.75 ps. The run now takes 96 cycles, which cost a few
   seconds of CPU time each at the new step (schematic, settling runs).

Count window on a divider edge
   The first count of CK0 edges opened half an oscillator period after the
   divider edge and counted 161, because the divider's delay puts CK0 edges
   anywhere against it. The window now opens half a period before the first
   CK0 edge after the first reference edge.

Bias step run at the enable edge
   The ring bench's 128 ns Bias step run collapsed its time step about 13 ps
   into the BIAS_EN edge at tt and ff, and was rerun at half the step, which
   doubled its cost. A slower edge, a smaller first step, stronger band
   drivers and resistive band lines all collapsed at the same place. The run
   now has output points every 2 ps through the edge and for 50 ps after it,
   which keeps the step short only there.

Ramp start at the slow corner
   The supply-ramp start at ss gives 4 full-swing cycles of 8, exactly the
   bench's minimum, and at 35 steps a cycle it gave 3 and failed. The starts
   keep 40 steps a cycle. The ramp start's margin at ss is thin and is open.

Quadrature bench
----------------

Coupling settling in short runs
   The tap buffers' 20 fF and 100 kOhm input coupling settles over about
   1.2 ns at tt, so short runs read up to 0.7° of start-up error. Each seed
   now starts from the mismatch-free copy's full node state, after Newton
   steps that settle the coupling charge, and is corrected to first order by
   the drift of that copy. 8 ns runs of three seeds agree within 0.034°.

Straight-line edges at a 2 ps step
   At a 2 ps step, edge times taken on a straight line between samples moved
   the ff spacing errors by up to 0.071° against the 1 ps run, and thinning
   the 1 ps waveform alone moved them 0.059°, so the error lay in the
   interpolation. Edges are now found on a local cubic through two samples
   each side, and the 2 ps runs then agree with the 1 ps ones within 0.030°.

Band search window at a slow band
   The quadrature bench's frequency runs count rising edges of P0 from 0.6 to
   1.2 ns. Band 7 at ss runs at 2.73 GHz, so the window held one or two
   edges, and under the planted tap-load fault the band was slow enough to
   hold one, and the bench stopped ("frequency needs at least two edges")
   instead of measuring the fault. A window that holds fewer than three
   edges is now doubled, at most three times.

Buffer share over its budget
   The buffers' spacing sigma is 0.44 to 0.53° against the 0.4° budget of
   the plan, about 0.17 ps a buffer. The row is met, because the ring's share
   is small.

Ring bench seeds
----------------

Operating points of many copies
   One deck of 210 copies of bias and ringsrc, each started by .nodeset from
   the nominal part, took 115 s of CPU in 16 Newton iterations, because
   ngspice's nodeset load grows with the product of nodesets and nodes. One
   deck a load line with 21 copies takes about 0.5 s. At -40 °C at ff the
   seeds far from nominal sent every such deck into gmin stepping (5 s a
   deck), so the first line at each control voltage now starts from the
   nominal part and the others from each seed's own solution there. The
   seeds then took 45 to 55 s of operating points a corner.

Bias step at a long time step
   With a 0.5 ns largest step the transient of seven copies from BIAS_EN
   rising collapsed 0.4 ns after the edge at ff, in the filter switch's
   control node. A 50 ps step throughout ran, at 28 s a deck. Breakpoints
   every 20 ps for the first 2 ns after the edge, then 0.5 ns, ran at 13 s,
   and each seed's current at the end of the step agreed with the 50 ps run
   within 2e-7 of itself.

Seven copies of the self-biased reference
   With the self-biased reference, decks of seven copies of the Bias step
   at the ss_cold crossing failed their operating point even with 1 GOhm
   shunts, while each copy alone solved, and any one of several small
   changes to the circuit made the same deck solve. A deck that neither
   its shunts nor a finer step solve is now rerun as two decks of half the
   copies, down to one copy a deck.

Bias step ending at SETTLE falling
   With the Bias step at 102.4 ns the time step collapsed at SETTLE
   falling, 0.1 ns before the end of the run, at tt even at a 50 ps step,
   and a single copy still failed. Breakpoints every 2 ps from 0.1 ns
   before to 0.2 ns after the edge let it through, and the disable run
   steps through SETTLE falling and BIAS_EN falling alike.

Jitter estimate
---------------

Input source of .noise
   A .noise input source with no AC value aborts the analysis, and ngspice
   still exits 0. Every input source now carries ac 1, and the log is read
   for the abort.

Noisy ring load
   A resistor standing in for the ring adds its own 4kT/R (21 pA/√Hz at
   38 Ohm) to the IRING noise. The load is now a noiseless VCCS.

Control logic
-------------

Frequency detector of the behavioural loop never pulled in
   XSPICE d_dff has output rise and fall delays of 1 ns by default, so the
   detector's reset took 1.04 ns and the end-band cases never locked. Every
   delay is now set to 5 ps, and a test checks each one in the deck.

Stopped oscillator read as a clock
   A run started from initial conditions drops idt's initial value, so I and
   DIV8 sat on the digital threshold and chattered. The start phase is now
   added outside idt.

Reference gap flops with two asynchronous loads
   The flop pair that holds a reference gap in the reference domain first had
   the pin reset and the watchdog as separate asynchronous inputs. Yosys's
   slang reader stops on that ("multiple asynchronous loads unsupported").
   The pair now has one asynchronous set, the OR of the watchdog and the
   inverted pin reset, and clears on the same edge that releases the reset
   synchroniser.

VCTRL at a rail after a reference gap
   The first watchdog cleared only LOCK. The detectors stayed on, so with the
   reference stopped high for 20 µs the behavioural VCTRL, which has no rail,
   rose to 2.14 V (and fell to -2.26 V when stopped low for 29.7 µs). C1
   discharges through Rz and the preset switch with a time constant of about
   200 ns, so the Bias step's 32-cycle preset left VCTRL at about 0.46 V when
   the search began, and the search chose band 8 instead of 7. PD_EN and
   FD_EN now fall with LOCK in a gap, so VCTRL stays on the filter
   capacitors, and closure after the gap starts from that VCTRL at band 7
   with PRESET low.

Unknown outputs in the scenario testbench
   Icarus's $isunknown on a concatenation of the outputs reported an unknown
   value at every reference edge, though every bit printed as 0 or 1. The
   testbench now reduces the outputs with XOR and compares the result with x,
   as the reset test does.

Distance function refused by Yosys's own parser
   Yosys's read_verilog -sv stopped at the ``return`` of the count distance
   function in lipsq_ctrl, though slang and Verilator read it. The function
   now declares its arguments as inputs and assigns its result to its name,
   which both front ends accept.

Crossings
---------

The block benches were run once at the five crossing corners (``make
crossings``, schematic). These are the failures met there.

Ramp start cut short at the slow, cold crossing
   At ss_cold the bias current came up only 32.9 ns into the 41 ns supply-ramp
   run, so the counting window ran past the end of the run and held 2
   full-swing cycles of 8. The circuit was fine. A ramp run whose window is
   cut short is now rerun at twice its length, up to four times, and then
   counts 5 of 8. The sign-off decks are unchanged; at ss the window ends
   1.5 ns before the run does.

Coarse current follows the resistor at slow process with fast passives
   At ss_fast_passives (slow transistors at 125 °C and 0.665 V, passives at
   0.8) the ring drifts 3.71 % over temperature, the hold margin is -5.51 %,
   the Bias step ends 0.79 % short, and the model gives a bandwidth of
   5.66 MHz and a 76.8° supply step (figures after the boost repair below;
   before it 4.16 %, -5.86 %, 8.48 % and 5.41 MHz). The coarse current is the
   threshold step over Rref, so it rises 25 % with fast passives, and the
   ring then sits at 0.44 to 0.45 V on a 0.665 V supply. ringsrc has about
   0.22 V left and its tails leave saturation when hot, so IRING loses its
   temperature tilt and the pushing rises to 3.5 GHz/V. Not mended; it needs
   a coarse reference that does not scale with the absolute resistor value,
   which changes the plan.

Supply step at fast process with slow passives
   At ff_slow_passives the model's peak phase error for a 20 mV supply step
   is 49° against 45°, with a pushing of -2.40 GHz/V (ff: -1.30) and Ip of
   8.3 µA. Not mended.

Divider bench step at -40 °C
   With a largest step of 5 ps, divider runs at -40 °C (ff, ff_slow_passives)
   collapsed at the bench's source node 50 ps to 3 ns into the run, with a
   300 or 500 Ohm source, Gear or trap, and with 2 fF more on the node. Every
   such point passes when rerun at 2.5 ps, which the bench now does.
   Breakpoints through each source edge also avoided it, but doubled the CPU
   time at tt.

Coarse current moved after the Bias step when hot
   While the boost was off, Npd2 held E at VDD, and the lvt p-channel boost
   switch, with no gate drive, leaked about 2 µA from E into D at 125 °C.
   That lowered the settled IRING by 3.5 to 3.9 % while the Bias step, with D
   driven by 81 legs, barely felt it: the Bias step ended 3.73 % from settled
   at ff_hot and 1.04 % at ff_hot_low. The 160-fin series switch of the boost
   sink also dropped 0.12 V, which took its cascode out of saturation and,
   at ss and ff_hot_low, left the step 2 to 3 % short; at ss the two errors
   cancelled. The boost switch is now n-channel only, strongly off whenever E
   is above D, and the sink switch has 640 fins with the sink at exactly 80
   copies. The leak had also given the coarse current part of its rise with
   temperature, so without it the ring drifted 3.27 % at tt. An off-state
   p-channel device of 104 fins now feeds Rref instead, which brings IRING at
   125 °C back within 0.5 % of its old value. The Bias step now ends 0.01 to
   0.15 % from settled at tt, ss, ff, ff_hot and ff_hot_low.

   Three tries were made, judged by the Bias-step run of bias, ringsrc and lpf
   (the old design gave 3.42 % at ff_hot there). With the 640-fin sink switch
   and the p-channel boost switch in sram devices, ff_hot still ended 0.31 %
   short. With the p-channel switch removed, every corner ended within 0.16 %,
   but the drift rose to 3.27 % at tt and the hold margin at ss fell to
   -0.38 %. Adding the off-state device into Rref kept the Bias step within
   0.15 % and brought the drift back to 1.06, 0.43 and 0.30 % at tt, ss and ff.

Operating point at -40 °C after the boost repair
   With the repaired bias block, the operating point of the ring's band-0
   run at ff_slow_passives (-40 °C, 0.665 V) and of every quadrature run at
   ss_cold met a NaN in the device model under gmin stepping. Any small change
   of the deck found the point, as did 1 GOhm shunts or KLU, and the old bias
   block had found it. Both benches now rerun such a run with 1 GOhm shunts,
   which move the ring current by nanoamperes. The sign-off corners did not
   need the rerun.

Model check passed by two errors that cancelled
-----------------------------------------------

The bench ``modulation`` compared the model's bandwidth with the -3 dB point
of the behavioural loop and found +3.7 % and -2.0 %. Once the behavioural
detector's gates were fitted to the model's gain (Kpd = Ip/π), the same
bench gave -9.7 % and -12.9 %: on the logic cases' smooth edges the plain
gates had run at 0.76 to 0.90 of Ip/π, and at the deck's 100 ps largest step
the detector windows, which last about td, gave about 10 % too much charge.
One tone at 6.22 MHz and 250 MHz read -2.63 dB at a 100 ps step, -2.89 dB at
10 ps, -2.97 dB at 3 ps and -3.09 dB at 1 ps, against -3.12 dB from the model.
The oscillator model now bounds the step to 1 ps while a rising edge of I is
near (within 3 % of its cycle), which gave -3.09 dB at an eighth of the CPU
time of a 1 ps step everywhere, and the bench runs the fitted gates at that
step: -0.53 % at 250 MHz and -0.71 % at 312.5 MHz (bench ``modulation``,
model against the behavioural loop). The logic cases and the model bench's
lock and monitor runs keep the 100 ps step, because their figures are
counts and lock times, not the small-signal gain.

Settling deck's operating point with doubled wire loads
-------------------------------------------------------

With every wire load doubled, the settling run's anchor deck at ff failed
its operating point ("Transient op failed", trouble with node refclk) at
every largest step from 20 ps to 1 ps, so the loop bench stopped there. The
same deck with 1 GOhm from every node to ground (rshunt=1e9) found its
operating point and ran at 20 ps. The loop bench now reruns a settling deck
whose operating point fails with those shunts, as the ring and quadrature
benches do, and keeps them for the later settling decks of that run. The
transistor deck always carries them.

Model bench stopped by a detector that its gates could not represent
---------------------------------------------------------------------

In the clean-clone run held to two cores the planted detector fault (a slow
UP window, Kpd down to 45 % and td to 4.3 ps at tt) made the behavioural
loop's gate fit fail at tt and ss ("no gate delay ... gives td = 4.26 ps"),
and at ff the loop never settled within 10 ps. The model bench exited 1
after it had printed the bandwidth, so the sign-off took no figure from it,
the fault was not caught and the run ended in SIGNOFF FAIL. The behavioural
loop's figures are now the only ones left out when that happens, so their
rows fail for want of a figure while the bandwidth rows keep theirs, and a
simulator error still stops the bench. On a patched copy the fault then
gave bandwidth_min_mhz 3.55, 3.13 and 4.45 MHz at tt, ss and ff.

Drift at the fast corner
------------------------

With the VGS/R coarse reference the ring bench gave a drift of 2.70 % at ff
against 1.7 %, while tt and ss gave 1.46 and 1.57 %. IRING rose 4.0, 3.7 and
5.0 % from -40 to 125 °C at tt, ss and ff. The DC figures below come from
bias and ringsrc with VRING held at 0.40 V and VCTRL at 0.325 V (DC
exploration, schematic), with Rref set again for each variant so that IRING
stays at 3.79 mA at tt and 25 °C. None of the three candidates is in
``circuits/bias.sp``.

Tilt set by the passive spread
   The high tilt at ff comes from the fast passives of that corner, not from
   the fast devices. With rscale at 1.0 at every corner the block as built
   rises 5.0 % at ss and 2.5 % at ff. The current follows 1/rscale, so Nm1
   runs 25 % denser at ff and 17 % less dense at ss, and its gate voltage
   falls less with temperature where it is denser. Nm1 with 142 fins in
   place of 114 brings ff alone to 2.3 %. Over 300 DC variants of the sizes,
   flavours and lengths of Nm1, Npn and Npc, flavour mixes within each, and
   Rsn put the ss and ff tilts on opposite sides of the tt tilt, and the two
   distances from tt added to about 0.4 % or more, except for the variants
   of the next entry. A tilt at ff 1.5 % below tt with ss within 0.3 % of
   tt is therefore out of reach of these devices. The ring bench's drift at
   ss has the opposite sign to ff (band 0 falls from 5.205 to 5.149 GHz), so
   ss would gain from a larger tilt. A reference whose current density does
   not follow rscale would lower ff and raise ss together. Open. It is the
   same need as in the entry on ss_fast_passives under Crossings.

Tilt shaped by lost drain voltage
   The variants that did reach the target at ff did so by starving a device
   of drain voltage at ss. Nm1 in nmos_sram (197 fins) gave 3.8, 7.5 and
   3.4 % at tt, ss and ff, because VREF rose to 0.50 V at ss and Npc's
   intrinsic gain fell to 3 at 125 °C (15 in the block as built). A Widlar
   current of two nmos_lvt devices at a density ratio of 8, sourced into
   Rref through a p-channel mirror, put ss 0.02 % above tt and ff 0.96 %
   below it only while its wide device had 0.09 to 0.14 V of drain voltage.
   With an 800-fin mirror diode, which leaves it 0.23 V, ss was 1.9 % above
   tt and ff 0.7 % below. Neither was taken further.

Three candidates on the ring bench
   Candidate 1 has Npc at l = 240 nm (1200 fins, 1.07 mA), Npn in pmos_rvt
   (800 fins, 77 µA) and Nm1 at 153 fins, with Rref at 312 Ω. The shorter
   Npc lowers the tilt at ff against ss, and the rvt feed puts VREF at
   0.335 V, so Npc keeps 0.32 V of drain voltage at ss. Npc's smaller gate
   and the wider Npn change the leakage that Rg carries, and ICOARSE sat
   0.24 mV above GP at tt and 25 °C instead of 0.18 mV, which moved the end
   of the Bias step at tt and ff. Candidate 2 adds Rg at 96 kOhm and Nm1 at
   155 fins. It cancels that offset to under 0.05 mV, but the Bias step then
   ends up to 0.49 % below settled, because the Bias step of the block as
   built is matched to the offset that 48 kOhm leaves (0.07 to 0.43 mV at the
   corner temperatures), not to zero. Candidate 3 has Rg at 64 kOhm, which
   restores those offsets within 0.04 mV, and Nm1 at 155 fins (Rref
   311.8 Ω). It lowers the drift at every corner, but ff still misses, and the
   hold margin at ss is 0.014 % lower, the overlap at ss 0.14 % lower and
   tilt_sigma up to 0.002 % higher, so it was not taken into the design. Bias alone spreads IRING by 0.70 %
   and the tilt by 0.18 % over 20 seeds at tt (DC exploration), and the
   block draws 0.90 mW at tt and 1.15 mW at ff, against 0.73 and 0.93 mW.

.. list-table:: Candidates at tt, ss and ff (ring bench, schematic, mean and three sample sigmas over 20 seeds; the tilt row from DC exploration)
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Figure
     - As built
     - Candidate 1
     - Candidate 2
     - Candidate 3
   * - IRING tilt, -40 to 125 °C (%)
     - 3.96, 3.73, 4.98
     - 3.85, 3.97, 4.55
     - 3.91, 4.05, 4.57
     - 3.76, 3.89, 4.45
   * - temperature_drift (%)
     - 1.461, 1.567, 2.703
     - 1.382, 1.464, 2.455
     - 1.423, 1.425, 2.473
     - 1.333, 1.509, 2.396
   * - bias_settle (%)
     - 0.094, 0.255, 0.069
     - 0.126, 0.188, 0.090
     - 0.222, 0.489, 0.135
     - 0.082, 0.247, 0.062
   * - hold_margin (%)
     - 1.074, -1.280, 2.347
     - 1.161, -1.248, 2.594
     - 1.129, -1.193, 2.584
     - 1.218, -1.294, 2.652
   * - iring_sigma (%)
     - 0.690, 0.505, 0.863
     - 0.683, 0.496, 0.861
     - 0.683, 0.495, 0.861
     - 0.683, 0.495, 0.861
   * - tilt_sigma (%)
     - 0.287, 0.281, 0.304
     - 0.288, 0.278, 0.307
     - 0.288, 0.278, 0.307
     - 0.288, 0.278, 0.306
   * - band_overlap (%)
     - 16.196, 8.405, 21.836
     - 16.220, 8.257, 21.857
     - 16.213, 8.230, 21.866
     - 16.214, 8.268, 21.840

Every candidate started from every start (ring_start 0) at each corner.
