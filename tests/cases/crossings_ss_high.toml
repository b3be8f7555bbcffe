# ss with the high resistor corner of the whole form.

[[corner]]
name = "ss_lowrc_1v62_m40c"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "low"
