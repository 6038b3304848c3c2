about = "Target that only band 15 reaches: band 15 runs 9 % fast at VMID, band 14 would need 12.6 %"

[params]
fref_hz = 250e6
f_top_hz = 10.5472e9

[stimulus]
cycles = 1250

[expect]
lock = true
cal_fail = false
band = 15
