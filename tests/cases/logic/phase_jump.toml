about = "Reference phase jump of 108 degrees in lock: OOR, loss of lock, LOL_STICKY and relock"

[params]
fref_hz = 250e6

[stimulus]
cycles = 1600
phase_jumps = [[800, 0.3]]
reads = [[1590, 2]]

[expect]
cal_fail = false
relock_after = 800
# STATUS: LOCK and LOL_STICKY set, state 4 (lock)
read_values = [[1590, 0x43, 0xff]]
