about = "Target that only band 15 reaches: band 15 runs 8.1 % fast at VMID, band 14 would need 12.9 % with a top band step of 6.3 %"

[params]
fref_hz = 250e6
f_top_hz = 36.757e9
band_step = 0.5

[stimulus]
cycles = 1250

[expect]
lock = true
cal_fail = false
band = 15
