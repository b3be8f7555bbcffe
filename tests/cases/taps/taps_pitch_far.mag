magic
tech sky130A
magscale 1 2
timestamp 1797957874
<< ndiff >>
rect 174 194 275 354
<< psubdiffcont >>
rect 0 0 34 34
<< end >>
