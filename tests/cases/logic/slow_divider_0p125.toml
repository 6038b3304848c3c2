about = "DIV8 at 0.125 of its lock rate from reset, where the watchdog aliases: CAL_FAIL within 5,000 cycles, in Icarus"
kind = "icarus"
testbench = "rtl/tb/lipsq_ctrl_cases_tb.sv"
scenario = "slow_divider"
settings = { ratio_permille = 125 }

[expect]
failures = 0
checks_min = 3
