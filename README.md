# Lipsq

Lipsq is a 4.0 to 5.0 GHz quadrature clock PLL for the quarter-rate transmitters
of a 16 to 20 Gb/s die-to-die link. It multiplies a 250 to 312.5 MHz reference by
16 and delivers four phases at 90° (CK0, CK90, CK180, CK270) that drive each
lane's 4:1 serializer. It is designed at transistor level on the ASAP7
predictive FinFET models, for 0.7 V ±5 % and -40 to 125 °C.

The loop is an integer-N charge-pump PLL. A four-stage pseudo-differential ring
oscillator with a 4-bit capacitor band bank is tuned through its supply current
by a replica-biased current source. The phase detector is merged with its
voltage-to-current converter (pdvi). It compares the reference with the I and Q
outputs of the divider and steers a replica of the ring current straight into a
passive second-order filter, with no separate charge pump. A tri-state
frequency detector (fd) adds current only while the phase error lies outside
±90°.

```
                 +-------+  Ip windows  +-----+ VCTRL +---------+ IRING +------------------+ P0..P7 +-----------+
REFCLK ->[refbuf]| pdvi  |------------->| lpf |------>| ringsrc |------>| ring (B3..B0)    |------->| clkbuf x8 |-> CK0 CK90 CK180 CK270
                 | fd    |------------->|     |       +---------+       +------------------+        +-----------+
                 +-------+   I_fd       +-----+          | IPB, INB (Ip = IRING/M)                        | P1 feed
                   ^  ^ I, Q                                +--> pdvi, fd                                   v
                   |  +-----------------------[ms_div2]<-- DIV8 <--[tspc_div2]x3 <------------------------+
                   OOR
```

## Results

RESULTS_TABLE

## Running it

Build the Verilog-A models and run the closed loop on transistors at the
typical corner, which also draws the lock transient into
doc/plots/lock_transient.png:

    make loop

Run the tests, which is what CI runs:

    make check

`make check` runs the pytest suite and then `signoff run signoff/lipsq.toml`.
signoff is the project's sign-off command and must be installed on the machine.
Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is listed in signoff/pending, which CI prints.

Other targets: `make loop-behavioural` closes the loop with the Verilog-A
oscillator and filter around the transistor detectors, `make ring-sweep`
sweeps every band over the control window, `make pdvi-skew` sweeps the
detector's skew characteristic, and `make preset-study` runs the typical loop
with and without the preset correction. Each takes `CORNER=tt|ss|ff`.

## Documents

- doc/datasheet.rst: ports, operating conditions and measured figures.
- doc/design_review.rst: the faults found in the plan and what covers them.
- doc/failures.rst: design failures met on the way, with cause and fix.
