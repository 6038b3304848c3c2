about = "HOLD written during the band search: the search ends in HOLD with the detectors off and LOCK low, then lock without LOL_STICKY when HOLD clears, in Icarus"
kind = "icarus"
testbench = "rtl/tb/lipsq_ctrl_cases_tb.sv"
scenario = "hold_during_search"

[expect]
failures = 0
checks_min = 8
