about = "Register reset values, writes, reads, RESTART and the manual band, in Icarus"
kind = "icarus"
testbench = "rtl/tb/lipsq_ctrl_tb.sv"

[expect]
register_failures = 0
register_checks_min = 16
