about = "Target that only band 0 reaches: band 0 runs 5 % slow at VMID, band 1 would need 14.8 %"

[params]
fref_hz = 312.5e6
f_top_hz = 4.7619e9

[stimulus]
cycles = 1250

[expect]
lock = true
cal_fail = false
band = 0
