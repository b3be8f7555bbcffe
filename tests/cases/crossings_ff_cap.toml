# ff with the high resistor corner but the low capacitor corner.

[[corner]]
name = "ff_highrc_1v98_125c"
process = "ff"
vdd = 1.98
temp = 125
res = "high"
cap = "low"
