about = "Reference stopped low for 2 us (500 cycles) in lock at 250 MHz: LOCK low within 16 DIV8 cycles, relock after its return without CAL_FAIL and at the same band"

[params]
fref_hz = 250e6

[stimulus]
cycles = 1600
reference_stops = [[500, 500, "low"]]
reads = [[1580, 2]]

[expect]
cal_fail = false
lock_fall_div8_max = 16
relock_after_stops = true
band = 7
# STATUS: LOCK and LOL_STICKY, state 4 (lock)
read_values = [[1580, 0x43, 0xff]]
