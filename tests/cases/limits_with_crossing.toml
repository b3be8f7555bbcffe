# A limits file that holds a corner of the crossing list.
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt_nom"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_lowrc_1v62_m40c"
process = "ss"
vdd = 1.62
temp = -40
res = "low"
cap = "low"
