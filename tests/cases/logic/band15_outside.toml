about = "Band 15 runs 11 % fast at VMID, outside the end-band limit of 12 counts in 128"

[params]
fref_hz = 250e6
f_top_hz = 10.7843e9

[stimulus]
cycles = 600

[expect]
lock = false
cal_fail = true
band = 15
