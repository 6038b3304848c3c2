about = "DIV8 stops under HOLD: the 32-cycle lock windows set CAL_FAIL within 68 reference cycles, long before the first monitor judgement, in Icarus"
kind = "icarus"
testbench = "rtl/tb/lipsq_ctrl_cases_tb.sv"
scenario = "stopped_under_hold"
settings = { latest = 68 }

[expect]
failures = 0
checks_min = 4
