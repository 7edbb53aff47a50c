[[corner]
name = "ss_cold_low_rc"
process = "ss
