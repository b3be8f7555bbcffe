magic
tech sky130A
magscale 1 2
timestamp 1797957874
<< nwell >>
rect 0 0 300 300
<< pmos >>
rect 180 150 210 200
<< pdiff >>
rect 150 150 180 200
rect 210 150 240 200
<< nsubdiffcont >>
rect 20 20 54 54
<< poly >>
rect 180 200 210 220
rect 180 130 210 150
<< end >>
