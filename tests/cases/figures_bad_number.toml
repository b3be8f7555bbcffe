[[corner]]
name = "tt_nom"
process = "tt"
vdd = 1.8V
temp = 27
