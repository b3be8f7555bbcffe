magic
tech sky130A
magscale 1 2
timestamp 1797957874
<< nwell >>
rect -40 -40 440 440
<< pdiff >>
rect 180 180 220 220
<< nsubdiff >>
rect 0 340 400 400
rect 0 220 60 340
rect 0 60 60 180
rect 340 60 400 340
rect 0 0 150 60
rect 250 0 400 60
<< nsubdiffcont >>
rect 150 0 250 60
<< end >>
