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

BLOCKS_TABLE

Measured figures
----------------

FIGURES_TABLE
