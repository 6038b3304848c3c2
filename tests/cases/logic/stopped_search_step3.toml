about = "Oscillator stops at cycle 180, in the count of search step 3 at band 7: CAL_FAIL when that count ends, never LOCK"

[params]
fref_hz = 250e6

[stimulus]
cycles = 300
frequency_steps = [[180, -1.0]]

[expect]
lock = false
cal_fail = true
cal_fail_between = [200, 240]
band = 7
