Lipsq datasheet
===============

Lipsq multiplies a 250 to 312.5 MHz reference by 16 and delivers four clock
phases at 90° between 4.0 and 5.0 GHz. It runs from one 0.7 V supply on the
ASAP7 predictive FinFET models. Every figure below names the run that made
it and says whether it comes from the schematic (transistors with estimated
wire loads) or the model. No layout is drawn on this kit.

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

Ports
-----

The top level is the subcircuit ``lipsq_pll`` in circuits/lipsq_pll.sp.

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
     - holds VCTRL at VMID while high
   * - PD_EN, FD_EN
     - input
     - enable the merged phase detector and the frequency detector
   * - BIAS_EN
     - input
     - enables the bias, the ring current source and the oscillator
   * - CK0, CK90, CK180, CK270
     - output
     - quadrature clocks, each for a 10 fF load
   * - DIV8
     - output
     - oscillator divided by 8, for the band search and the frequency monitor
   * - OOR
     - output
     - high while the phase error lies outside ±90°

Blocks
------

Each block is one subcircuit in circuits/. Power is at tt and 5.0 GHz from
the block benches named in the last column, on the schematic.

.. list-table::
   :header-rows: 1

   * - Block
     - Function
     - FinFETs
     - Power
     - Bench
   * - ring
     - four pseudo-differential slvt stages with latches, 16 bands
     - 64
     - 2.59 mW
     - benches/ring_tune.sp
   * - ringsrc
     - replica-biased ring current, Rvi 9.1 kOhm, M = 180
     - 24
     - 0.29 mW
     - benches/ring_tune.sp
   * - bias
     - VMID divider with a 10 ns filter, coarse current reference
     - 4
     - 0.024 mW
     - benches/ring_tune.sp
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
     - merged phase detector and V-I converter
     - 52
     - 29 uW
     - benches/pdvi_skew.sp
   * - fd
     - tri-state frequency detector with OOR
     - 88
     - 1.8 uW idle, 5.9 uW active
     - benches/fd_check.sp
   * - refbuf
     - two-inverter reference buffer
     - 4
     - 0.35 uW
     - benches/refbuf_ref.sp
   * - lpf
     - 4.6 kOhm, 36 pF and 1.2 pF, preset switch
     - 1
     - none
     - loop bench

Measured figures
----------------

The closed loop runs in the loop bench of ``signoff run signoff/lipsq.toml`` on
the schematic at a 312.5 MHz reference. The bench searches the band at VCTRL
0.325 V, measures the oscillator at VCTRL 0.30 and 0.35 V with the detectors
off, corrects the preset once, and starts the loop 10° behind.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - Drift of the divider against the reference, last ten cycles
     - 2 ps
     - 0.38 ps
     - 0.03 ps
     - not recorded
   * - Phase error at the start and the end of the run
     -
     - 89.1 and -1.9 ps
     - 88.9 and -1.3 ps
     - not recorded
   * - Reference spur
     - -35 dBc
     - -77.0 dBc
     - -114.1 dBc
     - not recorded
   * - Supply power in lock
     - 20 mW
     - 3.24 mW
     - 2.77 mW
     - not recorded
   * - Band and Kvco at 5.0 GHz
     -
     - 5, 3.52 GHz/V
     - 1, 2.61 GHz/V
     - 12, 3.93 GHz/V
   * - CPU time of the 400 ns run
     -
     - 2744 s (6.9 s/ns)
     - 2667 s (6.7 s/ns)
     - not recorded

Power is judged at tt only. The ss and ff values are printed by the same bench.
The ff corner runs at a 1 ps maximum time step, because the deck's time step
collapses at 2 ps there.

The merged detector was measured by ``make pdvi-skew`` (benches/pdvi_skew.py)
at each corner, with VCTRL held by a source at 0.20, 0.325 and 0.45 V.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Slope within ±td/2 (uA/ps)
     - 0.01406
     - 0.01388
     - 0.01400
   * - Slope beyond ±td (uA/ps)
     - 0.00611
     - 0.00592
     - 0.00620
   * - td
     - 15.1 ps
     - 20.3 ps
     - 11.2 ps
   * - Ip at VCTRL 0.20, 0.325 and 0.45 V
     - 19.2, 19.5, 19.1 uA
     - 18.6, 18.9, 17.9 uA
     - 19.5, 19.8, 19.7 uA
   * - UP current spread over the window (limit 10 %)
     - 10.3 %
     - 20.7 %
     - 6.1 %

The oscillator drifts from 4.744 GHz at -40 °C to 5.497 GHz at 125 °C at band 5
and VCTRL 0.325 V (bench ``temperature``, typical process and supply), 14.8 %
against the 1.7 % that the band search leaves. This row is open.

Preset study
------------

``make preset-study`` runs the tt loop twice, once from the corrected preset
and once with the preset 1.8 mV above it, which starts the oscillator 0.13 %
fast. Both are schematic runs of 400 ns from a 10° lag.

.. list-table::
   :header-rows: 1

   * - Start
     - Oscillator at the preset
     - Drift, last ten cycles
     - Phase error at the end
     - CPU time of the 400 ns run
   * - corrected preset (0.30826 V)
     - 5.00049 GHz
     - 0.38 ps
     - -1.87 ps
     - 2849 s
   * - 1.8 mV above it (0.31006 V)
     - 5.00692 GHz
     - 0.74 ps
     - -3.65 ps
     - 2774 s

Both runs shared the machine with other simulations, so their CPU times are
about 5 % above those of a run alone.
