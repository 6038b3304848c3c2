about = "Reference stopped for 2 us in lock, OOR high after its return: closure at the same band with PRESET low through one time-out, the search after the second and CAL_FAIL after the third, in Icarus"
kind = "icarus"
testbench = "rtl/tb/lipsq_ctrl_cases_tb.sv"
scenario = "gap_closes"
settings = { gap_ns = 2000, timeouts = 1 }

[expect]
failures = 0
checks_min = 9
