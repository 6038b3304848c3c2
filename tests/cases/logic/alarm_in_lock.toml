about = "Oscillator step of +1 % in lock with HOLD low and OOR low: ALARM, LOCK low, LOL_STICKY and closure again, then lock, in Icarus"
kind = "icarus"
testbench = "rtl/tb/lipsq_ctrl_cases_tb.sv"
scenario = "alarm_in_lock"

[expect]
failures = 0
checks_min = 7
