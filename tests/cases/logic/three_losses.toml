about = "Three losses of lock from OOR, each within 1,024 cycles of the relock before: CAL_FAIL at the third, in Icarus"
kind = "icarus"
testbench = "rtl/tb/lipsq_ctrl_cases_tb.sv"
scenario = "three_losses"

[expect]
failures = 0
checks_min = 11
