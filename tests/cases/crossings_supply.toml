# A crossing at the nominal supply.

[[corner]]
name = "ss_lowrc_1v8_m40c"
process = "ss"
vdd = 1.8
temp = -40
res = "low"
cap = "low"
