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

Every figure is from the schematic (transistors with estimated wire loads),
since no layout is drawn on this kit. The closed-loop figures come from
`signoff run signoff/lipsq.toml` (bench `loop`) on a clean clone. The tuning
figures come from the block benches named in doc/oscillator.rst.

| Figure | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Reference to divider drift, last ten cycles | 2 ps | 0.38 ps | 0.03 ps | not recorded | loop bench, 400 ns from a 10° lag |
| Reference spur | -35 dBc | -77.0 dBc | -114.1 dBc | not recorded | loop bench, VCTRL ripple times measured Kvco |
| Supply power in lock at 5.0 GHz | 20 mW | 3.24 mW | | | loop bench |
| Band chosen, Kvco at 5.0 GHz | | 5, 3.52 GHz/V | 1, 2.61 GHz/V | 12, 3.93 GHz/V | loop bench band search and preset runs |
| Frequency span over all bands and VCTRL 0.20 to 0.45 V | 4.0 to 5.0 GHz | 2.75 to 8.07 GHz | 2.04 to 5.95 GHz | 4.00 to 11.22 GHz | benches/ring_tune.sp |
| Least overlap of adjacent bands | 3 % | 8.3 % | 3.1 % | 11.2 % | benches/ring_tune.sp |
| Oscillator drift, band 5, -40 to 125 °C | 1.7 % (own row) | 14.8 % | | | bench `temperature` |
| Detector slope near lock over outer slope | 2.0 expected | 2.30 | 2.35 | 2.26 | benches/pdvi_skew.py |

Still open: the drift of the oscillator over temperature at a fixed band, the
UP current's spread over the control window (10.3 % at tt, 20.7 % at ss
against 10 %), and every row that needs the control logic, the fitted model,
the ring and quadrature benches or the flow. signoff/pending lists them with
their reasons. The bandwidth, phase margin, jitter, lock time and monitor rows
have no figure yet. The ff loop run needs a 1 ps maximum step and about 95
minutes, over the bench's limit of 75 minutes, so it has no figure yet and the
rows judged at every corner (lock and spur) stay open until the two-run
fallback is built.

![Lock transient at tt](doc/plots/lock_transient.png)

The plot shows VCTRL and the divider's lag behind the reference in the tt run
of the loop bench above (schematic, 400 ns from a 10° lag, drawn by
doc/plots/lock_transient.py). VCTRL rises first, because the divider starts
late. The lag crosses zero after about 90 ns and settles within 2 ps.

The transistor loop at tt costs 6.9 s of CPU time a simulated nanosecond (2744 s
for the 400 ns run, 3247 s for the whole bench with its band search and preset
runs), so one corner takes about 55 minutes, over the 30 minutes that the plan
allows for the whole-transistor run. The corners run in parallel.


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
