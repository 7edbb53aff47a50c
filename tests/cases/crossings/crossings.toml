[[corner]]
name = "ss_cold_low_rc"
process = "ss"
vdd = 1.71
temp = -40
res = "low"
cap = "low"

[[corner]]
name = "ff_hot_low_vdd"
process = "ff"
vdd = 1.71
temp = 85
