about = "Lock from reset at a 250 MHz reference (4.0 GHz), band search included"

[params]
fref_hz = 250e6

[stimulus]
cycles = 1250

[expect]
lock = true
cal_fail = false
band = 7
lock_time_max_us = 3.0
