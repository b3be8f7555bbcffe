magic
tech sky130A
magscale 1 2
timestamp 1797957874
<< ndiff >>
rect 100 300 154 394
rect 1100 100 1214 274
<< psubdiffcont >>
rect 0 200 34 234
rect 1000 0 1034 34
<< end >>
