about = "MANUAL_BAND written during the band search with BAND_SET 5: closure at band 5 within 40 cycles, lock with no LOL_STICKY, in Icarus"
kind = "icarus"
testbench = "rtl/tb/lipsq_ctrl_cases_tb.sv"
scenario = "manual_during_search"

[expect]
failures = 0
checks_min = 8
