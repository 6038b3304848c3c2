about = "Reference stopped for 2 us in lock: closure again at once at the same band with PRESET and SETTLE low, and lock within 200 cycles with LOL_STICKY, in Icarus"
kind = "icarus"
testbench = "rtl/tb/lipsq_ctrl_cases_tb.sv"
scenario = "gap_closes"
settings = { gap_ns = 2000 }

[expect]
failures = 0
checks_min = 7
