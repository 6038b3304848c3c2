about = "DIV8 step of -0.4 % under HOLD, 0.55 of a window after HOLD: no alarm in three windows, in Icarus"
kind = "icarus"
testbench = "rtl/tb/lipsq_ctrl_cases_tb.sv"
scenario = "monitor_step"
settings = { step_ppm = -4000, alarm = 0 }

[expect]
failures = 0
checks_min = 5
