about = "CTRL = 0x0D (MANUAL_BAND) written during the second search decision, with BAND_SET 7 at 250 MHz: closure and lock at band 7, not at band 4 where the search stood, and no LOL_STICKY"

[params]
fref_hz = 250e6

[stimulus]
cycles = 800
writes = [[4, 1, 7], [100, 0, 0x0d]]
reads = [[780, 2]]

[expect]
lock = true
cal_fail = false
band = 7
# STATUS: LOCK only, state 4 (lock)
read_values = [[780, 0x41, 0xff]]
