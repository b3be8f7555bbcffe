[[corner]]
name = "nokit_nom"
process = "nokit"
vdd = 1.8
temp = 27
