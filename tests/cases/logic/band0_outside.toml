about = "Band 0 runs 11 % slow at VMID, outside the end-band limit of 12 counts in 128"

[params]
fref_hz = 312.5e6
f_top_hz = 4.5045e9

[stimulus]
cycles = 600

[expect]
lock = false
cal_fail = true
band = 0
