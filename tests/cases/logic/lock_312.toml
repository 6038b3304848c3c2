about = "Lock from reset at a 312.5 MHz reference (5.0 GHz)"

[params]
fref_hz = 312.5e6

[stimulus]
cycles = 1250

[expect]
lock = true
cal_fail = false
band = 3
lock_time_max_us = 3.0
