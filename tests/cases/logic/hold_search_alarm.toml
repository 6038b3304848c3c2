about = "HOLD written 20 cycles into the search, the held oscillator 1 % fast for two monitor windows: ALARM stays low in HOLD and in the lock after HOLD clears, in Icarus"
kind = "icarus"
testbench = "rtl/tb/lipsq_ctrl_cases_tb.sv"
scenario = "hold_unlocked"
settings = { from = 0 }

[expect]
failures = 0
checks_min = 7
