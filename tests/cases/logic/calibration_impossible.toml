about = "Bands 44 % apart leave the target 17 to 20 % from either neighbour, beyond the 12 % fine range, so closure fails three times"

[params]
fref_hz = 250e6
f_top_hz = 8.653e9
band_step = 0.8

[stimulus]
cycles = 3300

[expect]
lock = false
cal_fail = true
search_repeats = true
