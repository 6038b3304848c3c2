about = "Band 0 runs 8.5 % slow at VMID (count 118 of 128), inside the end-band limit of 11 counts"

[params]
fref_hz = 312.5e6
f_top_hz = 4.6083e9

[stimulus]
cycles = 1250

[expect]
lock = true
cal_fail = false
band = 0
