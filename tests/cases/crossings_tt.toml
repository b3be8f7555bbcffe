# A crossing of process tt, which has none.

[[corner]]
name = "tt_lowrc_1v62_m40c"
process = "tt"
vdd = 1.62
temp = -40
res = "low"
cap = "low"
