about = "Band 15 runs 8.5 % fast at VMID (count 139 of 128), inside the end-band limit of 11 counts"

[params]
fref_hz = 250e6
f_top_hz = 10.4138e9

[stimulus]
cycles = 1250

[expect]
lock = true
cal_fail = false
band = 15
