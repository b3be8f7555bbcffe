[[corner]]
name = "tt_nom"
process = "tt"
temp = 27
