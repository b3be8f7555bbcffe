magic
tech sky130A
magscale 1 2
timestamp 1797957874
<< nwell >>
rect 400 0 600 200
<< ndiff >>
rect 0 0 100 50
<< pdiff >>
rect 500 100 550 150
<< nsubdiffcont >>
rect 420 20 454 54
<< end >>
