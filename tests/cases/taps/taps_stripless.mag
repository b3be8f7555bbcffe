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
<< poly >>
rect 228 283 243 296
rect 228 228 243 241
rect 228 83 243 96
rect 228 28 243 41
<< end >>
