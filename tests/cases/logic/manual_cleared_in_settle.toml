about = "BAND_SET 13 and CTRL = 0x0F (RESTART, MANUAL_BAND) after lock, then CTRL = 0x09 during the 8-cycle manual settle: the search starts from band 8 and locks at the band of the search from reset, with no LOL_STICKY, in Icarus"
kind = "icarus"
testbench = "rtl/tb/lipsq_ctrl_cases_tb.sv"
scenario = "manual_cleared"
settings = { phase = 1 }

[expect]
failures = 0
checks_min = 6
