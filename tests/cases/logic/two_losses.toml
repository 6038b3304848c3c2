about = "Two losses of lock from OOR within 1,024 cycles: the first closes again, the second repeats the band search, no CAL_FAIL, in Icarus"
kind = "icarus"
testbench = "rtl/tb/lipsq_ctrl_cases_tb.sv"
scenario = "two_losses"

[expect]
failures = 0
checks_min = 9
