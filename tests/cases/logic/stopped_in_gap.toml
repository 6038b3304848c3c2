about = "Reference stopped in lock, DIV8 stopped 200 ns later, reference back after another 200 ns: the gap flag can't clear and CAL_FAIL rises within 24 reference cycles of the return, in Icarus"
kind = "icarus"
testbench = "rtl/tb/lipsq_ctrl_cases_tb.sv"
scenario = "stopped_in_gap"

[expect]
failures = 0
checks_min = 5
