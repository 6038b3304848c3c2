about = "RESTART written during the band search: Bias again at band 8, then lock with no LOL_STICKY, in Icarus"
kind = "icarus"
testbench = "rtl/tb/lipsq_ctrl_cases_tb.sv"
scenario = "restart_during_search"

[expect]
failures = 0
checks_min = 6
