about = "A loss of lock after 1,024 good cycles only closes again, and the next one repeats the search without CAL_FAIL, in Icarus"
kind = "icarus"
testbench = "rtl/tb/lipsq_ctrl_cases_tb.sv"
scenario = "loss_count_clears"

[expect]
failures = 0
checks_min = 9
