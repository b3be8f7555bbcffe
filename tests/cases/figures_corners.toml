# Two corners and a spec table, as the limits files hold them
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

[[spec]]
name = "search_time"
figure = "search.t_search_ns"
max = 3
