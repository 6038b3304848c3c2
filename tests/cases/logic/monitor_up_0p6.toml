about = "DIV8 step of +0.6 % under HOLD, 0.55 of a window after HOLD: alarm within two windows, in Icarus"
kind = "icarus"
testbench = "rtl/tb/lipsq_ctrl_cases_tb.sv"
scenario = "monitor_step"
settings = { step_ppm = 6000, alarm = 1 }

[expect]
failures = 0
checks_min = 5
