# Three corners for the sizing tests.
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt_nom"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_1v62_m40c"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "sf_1v62_125c"
process = "sf"
vdd = 1.62
temp = 125

[[spec]]
name = "margin"
figure = "margin.margin_mv"
min = 150
