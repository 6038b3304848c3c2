about = "Band 0 runs 13 % slow at VMID (count 113 of 128), outside the end-band limit of 11 counts"

[params]
fref_hz = 312.5e6
f_top_hz = 4.4248e9

[stimulus]
cycles = 600

[expect]
lock = false
cal_fail = true
band = 0
