about = "DIV8 stops under HOLD: CAL_FAIL rises within two monitor windows, in Icarus"
kind = "icarus"
testbench = "rtl/tb/lipsq_ctrl_cases_tb.sv"
scenario = "stopped_under_hold"

[expect]
failures = 0
checks_min = 4
