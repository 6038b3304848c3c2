about = "ENABLE written low during the band search: state 0 with the analog enables off until ENABLE returns, then lock, in Icarus"
kind = "icarus"
testbench = "rtl/tb/lipsq_ctrl_cases_tb.sv"
scenario = "enable_low_during_search"

[expect]
failures = 0
checks_min = 11
