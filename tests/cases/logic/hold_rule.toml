about = "Alarm under HOLD sets only ALARM and keeps LOCK low; releasing HOLD relocks without counting a failure"

[params]
fref_hz = 312.5e6

[stimulus]
cycles = 4300
writes = [[1000, 0, 0x19], [3300, 0, 0x09]]
frequency_steps = [[1300, 0.015]]
reads = [[3250, 2], [4250, 2]]

[expect]
lock = true
cal_fail = false
lock_low_between = [[1005, 3300]]
# STATUS under HOLD: ALARM only, state 5; after release: LOCK, no LOL_STICKY, state 4
read_values = [[3250, 0x58, 0xff], [4250, 0x41, 0xf7]]
