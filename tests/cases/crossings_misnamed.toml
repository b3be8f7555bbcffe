# A crossing under the name of the locked corner beside it.

[[corner]]
name = "ss_1v62_m40c"
process = "ss"
vdd = 1.62
temp = -40
res = "low"
cap = "low"
