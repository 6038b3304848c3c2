about = "Reference stopped low for 29.7 us in lock with DIV8 at twice the reference: LOCK low within 16 DIV8 cycles, relock, two windows without CAL_FAIL, in Icarus"
kind = "icarus"
testbench = "rtl/tb/lipsq_ctrl_cases_tb.sv"
scenario = "reference_gap"
settings = { gap_ns = 29700, level = 0 }

[expect]
failures = 0
checks_min = 9
