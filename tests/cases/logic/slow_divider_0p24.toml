about = "DIV8 at 0.24 of its lock rate from reset, where the watchdog aliases in bursts: CAL_FAIL within 5,000 cycles, in Icarus"
kind = "icarus"
testbench = "rtl/tb/lipsq_ctrl_cases_tb.sv"
scenario = "slow_divider"
settings = { ratio_permille = 240 }

[expect]
failures = 0
checks_min = 3
