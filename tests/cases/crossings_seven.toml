# Seven of the eight crossings: ff_highrc_1v98_125c is missing.

[[corner]]
name = "ss_lowrc_1v62_m40c"
process = "ss"
vdd = 1.62
temp = -40
res = "low"
cap = "low"

[[corner]]
name = "ss_lowrc_1v62_125c"
process = "ss"
vdd = 1.62
temp = 125
res = "low"
cap = "low"

[[corner]]
name = "ss_lowrc_1v98_m40c"
process = "ss"
vdd = 1.98
temp = -40
res = "low"
cap = "low"

[[corner]]
name = "ss_lowrc_1v98_125c"
process = "ss"
vdd = 1.98
temp = 125
res = "low"
cap = "low"

[[corner]]
name = "ff_highrc_1v62_m40c"
process = "ff"
vdd = 1.62
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ff_highrc_1v62_125c"
process = "ff"
vdd = 1.62
temp = 125
res = "high"
cap = "high"

[[corner]]
name = "ff_highrc_1v98_m40c"
process = "ff"
vdd = 1.98
temp = -40
res = "high"
cap = "high"
