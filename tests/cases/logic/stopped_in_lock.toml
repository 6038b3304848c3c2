about = "Oscillator stops after lock: the 32-cycle count falls below half and CAL_FAIL rises"

[params]
fref_hz = 250e6

[stimulus]
cycles = 1000
frequency_steps = [[800, -1.0]]

[expect]
lock = true
cal_fail = true
lock_low_between = [[900, 995]]
