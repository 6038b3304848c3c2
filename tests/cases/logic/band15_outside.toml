about = "Band 15 runs 12 % fast at VMID (count 143 of 128), outside the end-band limit of 11 counts"

[params]
fref_hz = 250e6
f_top_hz = 10.7498e9

[stimulus]
cycles = 600

[expect]
lock = false
cal_fail = true
band = 15
