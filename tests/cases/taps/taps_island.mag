magic
tech sky130A
magscale 1 2
timestamp 1797957874
<< nwell >>
rect 400 0 600 200
<< ndiff >>
rect 100 0 200 34
<< pdiff >>
rect 450 50 500 100
<< psubdiffcont >>
rect 0 0 34 34
<< end >>
