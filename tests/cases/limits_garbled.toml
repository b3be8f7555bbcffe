[[corner]]
name = "tt_nom"
process = "tt"
vdd = "high"
temp = 27
