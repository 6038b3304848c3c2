about = "CTRL = 0x0D (MANUAL_BAND, BAND_SET 13) 50 cycles into a search, then CTRL = 0x09: the search starts again from band 8 and locks at the band of the search from reset, in Icarus"
kind = "icarus"
testbench = "rtl/tb/lipsq_ctrl_cases_tb.sv"
scenario = "manual_cleared"
settings = { phase = 2 }

[expect]
failures = 0
checks_min = 6
