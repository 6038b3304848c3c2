about = "A 2.7:1 bank whose band 0 runs 6 % slow at VMID: band 8 counts 31.6 against 32 at the first decision, and the part still locks at band 0"

[params]
fref_hz = 312.5e6
f_top_hz = 4.70e9
band_step = 0.11333

[stimulus]
cycles = 1250

[expect]
lock = true
cal_fail = false
band = 0
