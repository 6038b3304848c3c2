about = "Manual-band lock at 312.5 MHz: BAND_SET 3 and CTRL = 0x0F from reset, lock at band 3 with no search"

[params]
fref_hz = 312.5e6

[stimulus]
cycles = 900
writes = [[4, 1, 3], [6, 0, 0x0f]]
reads = [[880, 2]]

[expect]
lock = true
cal_fail = false
band = 3
lock_time_max_us = 3.0
# STATUS: LOCK only, state 4 (lock)
read_values = [[880, 0x41, 0xff]]
