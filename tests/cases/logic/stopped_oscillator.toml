about = "Oscillator stopped from reset: CAL_FAIL at the first search count, never LOCK"

[stimulus]
cycles = 200
stopped = true

[expect]
lock = false
cal_fail = true
cal_fail_within = 100
