magic
tech sky130A
timestamp 1797957874
<< checkpaint >>
rect -630 -630 630 630
<< nwell >>
rect -18 182 320 460
<< nmos >>
rect 228 41 243 83
<< pmos >>
rect 228 241 243 283
<< ndiff >>
rect 200 41 228 83
rect 243 41 271 83
<< pdiff >>
rect 200 241 228 283
rect 243 241 271 283
<< psubdiff >>
rect 0 112 41 124
rect 0 12 12 112
rect 29 12 41 112
rect 0 0 41 12
<< nsubdiff >>
rect 0 312 41 324
rect 0 212 12 312
rect 29 212 41 312
rect 0 200 41 212
<< psubdiffcont >>
rect 12 12 29 112
<< nsubdiffcont >>
rect 12 212 29 312
<< poly >>
rect 228 283 243 296
rect 228 228 243 241
rect 228 83 243 96
rect 228 28 243 41
<< end >>
