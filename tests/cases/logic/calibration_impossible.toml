about = "Fine range of 2 % against band steps of 6 %: the target lies 2.9 % from either neighbour, so closure fails three times"

[params]
fref_hz = 250e6
f_top_hz = 6.4257e9
fine_per_v = 0.16

[stimulus]
cycles = 3300

[expect]
lock = false
cal_fail = true
search_repeats = true
