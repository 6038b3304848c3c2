about = "Reference stopped low for 29.7 us (7,425 cycles) in lock at 250 MHz, where the window count once wrapped: LOCK low within 16 DIV8 cycles, relock after its return without CAL_FAIL"

[params]
fref_hz = 250e6

[stimulus]
cycles = 8550
reference_stops = [[500, 7425, "low"]]
reads = [[8530, 2]]
# No edge is timed, so a softer edge and a longer largest step are enough.
sharpness = 20.0
max_step_s = 1e-9

[expect]
cal_fail = false
lock_fall_div8_max = 16
relock_after_stops = true
# STATUS: LOCK and LOL_STICKY, state 4 (lock)
read_values = [[8530, 0x43, 0xff]]
