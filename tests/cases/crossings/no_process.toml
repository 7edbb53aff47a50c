[[corner]]
name = "ss_cold_low_rc"
vdd = 1.71
temp = -40
