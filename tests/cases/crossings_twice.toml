# One crossing given twice.

[[corner]]
name = "ss_lowrc_1v62_m40c"
process = "ss"
vdd = 1.62
temp = -40
res = "low"
cap = "low"

[[corner]]
name = "ss_lowrc_1v62_m40c"
process = "ss"
vdd = 1.62
temp = -40
res = "low"
cap = "low"
