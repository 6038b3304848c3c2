Oscillator core
===============

The oscillator is a four-stage pseudo-differential ring (``ring``) whose only
supply is a current, IRING, from a replica-biased source (``ringsrc``). The
window centre VMID and the coarse current reference come from ``bias``. The
frequency rises with VCTRL, and a 4-bit capacitor bank sets the band, with
band 0 the fastest and band 15 the slowest. The netlists in ``circuits/``
carry the reason for each size beside the device, and the datasheet gives
the measured figures at every corner.

Present design
--------------

``ring``
    Each stage has a main inverter pair of 96 ``slvt`` fins, a feed-forward
    pair of 72 fins from two stages back and a latch of 36 fins. Feed-forward
    and latch together outweigh the main pair, so the common-mode pattern
    with the even taps high has no stable point and the ring starts from any
    state. Every tap carries a fixed 112 fF and a binary bank in steps of
    17.8 fF. VRING sits near 0.40 V at 3.8 mA at tt.

``ringsrc``
    About two thirds of IRING at the window centre come straight from the
    filtered coarse gate line (a 1108-fin copy of the bias diode). The rest
    is the fine path: two flipped followers copy VCTRL and VMID onto the ends
    of Rvi (785 Ohm times rscale), and the VMID side's shunt current is
    mirrored 6 times into VRING. A replica leg at 5/277 of both shares feeds
    the detector unit diodes IPB and INB, for Ip of about IRING/337.

``bias``
    The coarse reference is the lvt to slvt threshold step across Rref, with
    a PTAT part from the fin ratio and two sram diodes that lower it as the
    supply and temperature rise. Its gate line is filtered at about 13 kHz,
    and VMID, a divider of VDD, at about 20 kHz. During the sequencer's Bias
    step (SETTLE high) both filters are shorted, a boost of eighty diode legs
    slews the coarse gate line, and a divider at 1/40 of the resistance
    charges the loop filter through the preset switch.

The ring bench judges range, overlap, fine range, drift, the hold ledger,
start-up and the Bias step at every corner. Range, overlap, drift, the hold
ledger and the Bias step are judged over 20 fixed mismatch seeds of bias and
ringsrc, each row at the mean less or plus three sample sigmas, and the
sigmas of IRING and of its temperature tilt are rows of their own. Each seed
is a DC operating point of bias and ringsrc with the ring replaced by its
load line on VRING, fitted to the transistor ring runs of the band, and its
current moves the band's measured frequency through the band's d ln f/d ln
IRING. The Bias step of each seed is a transient of bias, ringsrc and the
filter on the same load line. The present coarse reference misses these rows
(Design failures, section Current path), and its supply pushing is an open
finding of the design review (finding 52 of the review of the corners).

Coarse reference under mismatch
-------------------------------

This section is the plan for the coarse reference that replaces the
threshold-step reference of ``bias``. A first version was reviewed as an
architecture change, and design review rows 76 to 85 hold what the review
found. The plan below carries the fixes.

Errors to beat
~~~~~~~~~~~~~~

A threshold offset δ on one device of a mirror moves the copied current by
δ·gm/I. For ``pmos_lvt`` at l = 80 nm, gm/I falls from 13.4 to 8.9 /V at
2.5 µA a fin and from 9.6 to 6.4 /V at 5 µA a fin between -40 and 125 °C
(DC runs at tt), so a mirror offset also tilts the current by about a third
of its error at -40 °C. At a fixed current the error of one device hardly
depends on its density, about 0.32/√(I/µA) in moderate or strong inversion.
One-sigma runs on each device at tt put the present bias at 28.6 % (-40 °C)
and 21.9 % (125 °C) of IRING and a 7.1 % tilt, mainly from the 8- and
14-fin reference pair and its 8-fin mirror. ``ringsrc`` alone gives 1.7 %
and 1.2 % of IRING and a 0.51 % tilt.

A 20-seed sample sigma passes a row at the budget over 1.37 in 95 % of seed
sets only if the true sigma is 1.45 % or less for IRING, so the design aims
at that, with about 1.0 % from ``bias`` and 1.0 % from ``ringsrc``.

Reference
~~~~~~~~~

The reference voltage is the gate-source voltage of an ``nmos_lvt`` diode
Nv in strong inversion, fed by a degenerated copy Pn of the coarse current.
A single-stage amplifier with a ``pmos_slvt`` input pair compares a tap of
Nv's divider with a tap of Rref, both near 0.15 V, and drives the gate line
ahead of the coarse filter. Its input pair conducts with both inputs at
0 V. Pc, a ``pmos_lvt`` l = 80 nm device on the gate line at the density of
the ``ringsrc`` copies, carries the current of Rref, so the coarse current
is VGS(Nv)·k/Rref and follows the resistor as before. A 2 pF capacitor on
the amplifier output sets the loop's dominant pole once the filter
resistor is open.

Pc and Pn carry 0.1 V across source resistors. The resistors carry no
mismatch and scale with rscale while the current scales with 1/rscale, so
the drop is the same at every passive corner. The drop cuts a device's
error per volt of offset from gm/I to 1/(0.1 V + I/gm), about 2.4 times,
and its temperature change about three times. More current into Nv raises
VGS(Nv) and so the reference, which multiplies the offsets on that side by
about 1.35, and the sizes count it. Bias draws at most 1 mW.

Start-up
~~~~~~~~

With no current VREF is 0 V and the loop sees no error, so a zero-current
state exists and EN low puts the block in it. A start-up pull-down on the
gate line acts while the tap of Rref is under about half its value and is
released by that voltage, never by a timer, so every supply ramp and every
BIAS_EN rising leaves it.

Temperature
~~~~~~~~~~~

Nv runs above its zero-temperature-coefficient density (about 10 µA a fin
at tt), so its gate-source voltage rises with temperature. Its density is
chosen for the nominal drift, within the drain voltage that Pn keeps at
0.665 V. What that density cannot give comes from a small current set by
the density ratio of two matched devices in moderate inversion, summed into
Rref. No device that sets the tilt is off or below threshold, and the tilt
is run at both passive crossings, because Nv's density follows 1/rscale.

Degeneration leaves the tilt's sigma at about 0.3 of the mirror errors
that remain, mainly in ``ringsrc``. The tilt_sigma row may stay open with
its figure.

VMID
~~~~

VMID stays the divider of VDD in this change. A VMID from the reference
moves by -27 to +32 mV over process and by -18 to +25 mV over the passive
spread, and the window's top at 0.665 V has no room for a rise at the slow
process, so it waits for the follower headroom of ``ringsrc``. The supply
pushing of finding 52 stays open.

Bias step
~~~~~~~~~

During the Bias step the coarse filter resistor is shorted by a switch of
about 30 Ohm, so its R·C stays under 3 ns, and the loop settles the 80 pF
(times cscale) capacitor with that capacitor as its dominant pole and a
time constant of 12 ns or less at every corner. The start-up pull-down also
slews the gate line from VDD, and it lets go once the tap of Rref passes
its threshold, well ahead of the step's end. After that the same devices
settle the gate line as hold it after the step, and at least 5.3 time
constants (0.5 %) must pass before the step ends at every seed.

Headroom
~~~~~~~~

Pc has VDD less the Rref voltage and its 0.1 V drop across it. At rscale
0.8 the coarse current rises about 35 % (Nv's voltage rises with its own
current), 44 % with three sigma of mismatch, so ``ringsrc``'s headroom is
shown at that current in the crossing runs.

Checks
~~~~~~

The ring bench judges IRING's and the tilt's sigma over 20 seeds and every
range, drift, hold and Bias-step row at three sample sigmas. The crossings
rerun ``make crossings`` at both passive crossings.

The first oscillator
--------------------

The sections below describe the first oscillator, as it was designed before
the review of the first closed loop. The repairs of findings 13 to 22
replaced its coarse reference, its current source and its band bank, so its
values (Rvi 9.1 kOhm, a 34x mirror, Ip = IRING/180) no longer hold. The
sections are kept for the history of the design.

Ring
~~~~

Each stage drives its two complementary taps with a main inverter pair of
192 ``slvt`` fins and holds them apart with a cross-coupled pair of 64 fins.
Stage 0 takes the crossed outputs of stage 3, so the eight taps step by
45 degrees: P0, P2, P4 and P6 are at 0, 90, 180 and 270 degrees, and P(n)
lags P(n-1). The PMOS sources and bodies sit on VRING, and nothing else loads
that node.

Every tap carries the same load: a fixed 84 fF and a binary bank of 13, 26,
52 and 104 fF, each switched to VSS by an NMOS of 16 fins per 13 fF. A set
bit adds its capacitor, so the frequency falls as the code rises. The
``slvt`` devices hold VRING near 0.42 V at 3.7 mA, which leaves the current
source 0.28 V of headroom at typical and 0.22 V at the slow corner.

Current source
~~~~~~~~~~~~~~

IRING is a 34x copy, through a long-channel PMOS mirror, of the current that
the VMID side of a degenerated follower pair sinks from the mirror diode.

* Two flipped followers copy VCTRL and VMID onto the ends of Rvi
  (9.1 kOhm, ``R*rscale``) with a gain of 0.95 to 0.96, which is a gm·Rvi
  of 18 to 25 over corners.
* The VMID follower's shunt device carries the tail current less the
  follower bias, plus (VCTRL - VMID)/Rvi. A 1.33x copy of it feeds the mirror
  diode. IRING is therefore a coarse part set by ICOARSE plus a fine part of
  about 45 (VCTRL - VMID)/Rvi.
* The tails (5x) and the follower bias (0.75x) are mirrored from the ICOARSE
  diode, which carries the reference current that ``bias`` sinks.
* A replica PMOS at 1/180 of the mirror loads the detector's NMOS unit diode
  directly. That diode sits near the ring supply at Ip, so the replica drain
  follows VRING and Ip tracks IRING.

IPB and INB are the gates of a detector unit device (``pmos_lvt`` or
``nmos_lvt``, l = 40 nm, 4 fins) with its source on VDD or VSS, carrying Ip.
The first pole of IRING/VCTRL is at 0.93 to 1.06 GHz over corners, and VRING
has no decoupling.

EN low pulls the mirror gate and ICOARSE to VDD, IPB to VDD and INB to VSS,
which stops the ring current, the tails and the detector bias.

Bias
~~~~

VMID comes from a 10.4 kOhm and 9.3 kOhm divider of VDD with 2 pF on its
output, a 10 ns filter with 5 kOhm of source resistance. VMID is 0.465 of VDD,
so it reads 0.3235 V at typical, 0.305 V at the slow corner and 0.341 V at the
fast corner. The coarse reference is a 20 kOhm resistor from ICOARSE to VSS
through an NMOS enable switch. ICOARSE then carries (VDD - VSG)/Rc, about
20 uA at typical. EN low opens the divider at VDD and the resistor at VSS.

Ports
~~~~~

.. list-table::
   :header-rows: 1
   :widths: 12 34 54

   * - Block
     - Ports
     - Notes
   * - ring
     - VRING VSS B0 B1 B2 B3 P0..P7
     - VRING is the only supply. B0 is the LSB, driven to 0 or VDD.
   * - ringsrc
     - VDD VSS VCTRL VMID ICOARSE EN VRING IPB INB
     - IRING into VRING. IPB and INB bias unit devices at IRING/180.
   * - bias
     - VDD VSS EN VMID ICOARSE
     - ICOARSE sinks the coarse reference from the ringsrc diode.

Benches
~~~~~~~

The decks in ``benches/`` load every tap with one ``clkbuf`` and 10 fF, drive
B3..B0 and EN through inverters from the supply, and feed VCTRL from a source
through 100 Ohm. Run them through the deck runner, for example::

    python3 -m lipsq.spice benches/ring_tune.sp tt ring ringsrc bias clkbuf

Each deck sets ``.option rshunt=1e12``. Without it the AC-coupled buffer
inputs make the first gmin step of the operating point report a singular
matrix.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Deck
     - What it runs and prints
   * - ``ring_tune.sp``
     - One band (``band``) at one control voltage (``vctrl``). EN rises at
       200 ps with every ring node at 0. Frequency over 12 cycles of the
       buffered tap 0 after 4 ns (and of the bare tap as a check), the phases
       of buffered taps 2, 4 and 6, IRING, VRING, VMID, the current of one IPB
       and one INB unit with its drain at 0.325 V, and the power of each block.
   * - ``ring_startup.sp``
     - Every supply ramps from 0 in ``tramp`` with every node at 0 and EN
       tied high through its driver. Frequency and phases after 24 ns.
   * - ``ringsrc_ac.sp``
     - ``ringsrc`` and ``bias`` with the ring replaced by 38 Ohm to its
       operating point. The first pole of IRING/VCTRL, the transconductance,
       and the follower copy gain with its gm·Rvi.

Results at the typical corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures below are schematic results (estimated wire loads) from
``ring_tune.sp`` at tt, one run for each band and control voltage. Overlap is
the highest frequency of the next band over the lowest of this one.

.. list-table::
   :header-rows: 1
   :widths: 10 15 15 15 15 15 15

   * - Band
     - f at 0.20 V (GHz)
     - f at 0.325 V (GHz)
     - f at 0.45 V (GHz)
     - Below mid (%)
     - Above mid (%)
     - Overlap with next (%)
   * - 0
     - 6.822
     - 7.480
     - 8.066
     - 8.80
     - 7.83
     - 8.34
   * - 1
     - 6.232
     - 6.844
     - 7.391
     - 8.94
     - 7.99
     - 9.16
   * - 2
     - 5.724
     - 6.293
     - 6.803
     - 9.04
     - 8.10
     - 10.08
   * - 3
     - 5.293
     - 5.824
     - 6.301
     - 9.12
     - 8.19
     - 10.58
   * - 4
     - 4.911
     - 5.407
     - 5.853
     - 9.17
     - 8.25
     - 11.40
   * - 5
     - 4.589
     - 5.052
     - 5.471
     - 9.16
     - 8.29
     - 11.79
   * - 6
     - 4.300
     - 4.736
     - 5.130
     - 9.21
     - 8.32
     - 12.35
   * - 7
     - 4.049
     - 4.460
     - 4.831
     - 9.22
     - 8.32
     - 12.52
   * - 8
     - 3.818
     - 4.204
     - 4.556
     - 9.18
     - 8.37
     - 13.07
   * - 9
     - 3.617
     - 3.985
     - 4.317
     - 9.23
     - 8.33
     - 13.35
   * - 10
     - 3.435
     - 3.785
     - 4.100
     - 9.25
     - 8.32
     - 13.71
   * - 11
     - 3.272
     - 3.604
     - 3.906
     - 9.21
     - 8.38
     - 13.81
   * - 12
     - 3.119
     - 3.437
     - 3.724
     - 9.25
     - 8.35
     - 14.24
   * - 13
     - 2.984
     - 3.288
     - 3.563
     - 9.25
     - 8.36
     - 14.34
   * - 14
     - 2.859
     - 3.149
     - 3.412
     - 9.21
     - 8.35
     - 14.59
   * - 15
     - 2.745
     - 3.024
     - 3.276
     - 9.23
     - 8.33
     - 

The frequency rises with VCTRL in every band. The bank spans 2.47:1 at
0.325 V, and adjacent bands overlap by 8.3 % or more. Every band tunes by
16.6 % or more over the window, but the curve compresses towards the top, so
the part above the mid value is 7.8 % in band 0 and 8.0 to 8.4 % elsewhere.
5.0 GHz falls in band 5 at VCTRL = 0.31 V. There Kvco is 3.56 GHz/V, or
0.71 per volt of f, from runs at 0.30 and 0.32 V. As secants, Kvco/f is
0.73 per volt over the lower half of the window and 0.66 over the upper half.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Band 5 at tt
     - VCTRL 0.20 V
     - VCTRL 0.325 V
     - VCTRL 0.45 V
   * - IRING (mA)
     - 3.234
     - 3.770
     - 4.293
   * - VRING (V)
     - 0.402
     - 0.423
     - 0.442
   * - Ip on the IPB unit (uA)
     - 17.70
     - 20.41
     - 23.01
   * - Ip on the INB unit (uA)
     - 17.99
     - 20.98
     - 23.92

At 5.0 GHz (band 5, VCTRL 0.31 V) IRING is 3.706 mA, Ip is 20.09 uA on the
IPB unit and 20.62 uA on the INB unit, and the power is as follows:

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Block
     - Power at 5.0 GHz, tt (mW)
   * - ring, IRING from VDD (IRING x VRING in brackets)
     - 2.59 (1.56)
   * - ringsrc, own legs without IRING
     - 0.29
   * - bias
     - 0.024
   * - eight clkbuf loads
     - 0.41

Corners
~~~~~~~

The same deck ran every band at the three control voltages at ss and ff.

.. list-table::
   :header-rows: 1
   :widths: 14 14 18 18 18 18

   * - Corner
     - Band
     - f at 0.20 V (GHz)
     - f at 0.325 V (GHz)
     - f at 0.45 V (GHz)
     - Fine range (%)
   * - ss
     - 0
     - 5.269
     - 5.617
     - 5.950
     - 12.1
   * - ss
     - 7
     - 3.058
     - 3.278
     - 3.483
     - 13.0
   * - ss
     - 15
     - 2.043
     - 2.188
     - 2.325
     - 12.9
   * - ff
     - 0
     - 9.317
     - 10.321
     - 11.221
     - 18.4
   * - ff
     - 7
     - 5.769
     - 6.422
     - 7.016
     - 19.4
   * - ff
     - 15
     - 3.997
     - 4.456
     - 4.873
     - 19.7

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - Lowest f (GHz)
     - Highest f (GHz)
     - Least overlap (%)
     - Fine range (%)
   * - tt
     - 2.745
     - 8.066
     - 8.34
     - 16.6 to 17.6
   * - ss
     - 2.043
     - 5.950
     - 3.09
     - 12.1 to 13.0
   * - ff
     - 3.997
     - 11.221
     - 11.24
     - 18.4 to 19.7

The 4.0 to 5.0 GHz range is covered at all three corners, but two margins
are thin. The slow corner's least overlap (bands 0 and 1) is only 0.09 %
above the 3 % row, and the fast corner reaches 4.0 GHz by only 3 MHz.

The fine range at the slow corner is 0.73 of its typical value, and at the
fast corner 1.12. Two effects add up. The fine part of IRING, relative to
IRING, falls from 28.1 % of the window at typical to 22.3 % at the slow
corner (29.9 % at the fast corner), because the coarse part does not fall by
the full 1/rscale and the mirror loses output resistance with 0.22 V of
headroom (790 Ohm at typical, 420 Ohm at the slow corner). The ring's own
d(ln f)/d(ln IRING) also drops from 0.62 at typical to 0.58 at the slow
corner (0.65 at the fast corner). The loop-gain factor k therefore moves by
more than 8 % over corners.

Start-up
~~~~~~~~

Every ``ring_tune.sp`` run starts with EN rising and every ring node at 0.
``ring_startup.sp`` ran bands 0 and 15 with 1 ns ramps, band 0 with a 10 ns
ramp and band 7 with a 100 ps ramp at tt, bands 0 (1 ns) and 15 (10 ns) at
ss, and bands 0 (1 ns) and 15 (10 ns) at ff. Each run oscillated in the wanted
mode, with taps 2 and 4 within 1.5 degrees of 90 and 180 degrees.

Not run on the first oscillator
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The corner crossings, the wire-doubling rerun, mismatch, and any noise
analysis of the ring, ringsrc or VMID were not run on these blocks.
