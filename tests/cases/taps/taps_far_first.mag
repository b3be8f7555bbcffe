magic
tech sky130A
magscale 1 2
timestamp 1797957874
<< ndiff >>
rect 1100 300 1214 474
rect 100 100 154 194
<< psubdiffcont >>
rect 1000 200 1034 234
rect 0 0 34 34
<< end >>
