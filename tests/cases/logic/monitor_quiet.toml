about = "No alarm over eight monitor windows in lock with the loop closed and HOLD low"

[params]
fref_hz = 312.5e6

[stimulus]
cycles = 9192

[expect]
lock = true
cal_fail = false
quiet_windows = 8
