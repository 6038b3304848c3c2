about = "RST_N asserted during closure: reset outputs at once, then a fresh sequence to lock, in Icarus"
kind = "icarus"
testbench = "rtl/tb/lipsq_ctrl_cases_tb.sv"
scenario = "reset_during_closure"

[expect]
failures = 0
checks_min = 11
