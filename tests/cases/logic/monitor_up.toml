about = "Oscillator step of +1 % under HOLD, 0.55 of a window after HOLD: alarm within two windows"

[params]
fref_hz = 250e6

[stimulus]
cycles = 4136
# CTRL = ENABLE, MONITOR_ENABLE and HOLD
writes = [[1000, 0, 0x19]]
frequency_steps = [[1563, 0.01]]
reads = [[4100, 2]]

[expect]
cal_fail = false
alarm_step_cycle = 1563
alarm_windows_max = 2.0
lock_low_between = [[1005, 4130]]
# STATUS: ALARM only, state 5 (hold)
read_values = [[4100, 0x58, 0xff]]
