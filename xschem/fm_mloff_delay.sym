v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -110 -90 110 -90 {}
L 4 -110 150 110 150 {}
L 4 -110 -90 -110 150 {}
L 4 110 -90 110 150 {}
B 5 -132.5 -72.5 -127.5 -67.5 {name=ML dir=inout}
L 4 -130 -70 -110 -70 {}
T {ML} -105 -76 0 0 0.2 0.2 {}
B 5 -132.5 -52.5 -127.5 -47.5 {name=MLRST dir=inout}
L 4 -130 -50 -110 -50 {}
T {MLRST} -105 -56 0 0 0.2 0.2 {}
B 5 -132.5 -32.5 -127.5 -27.5 {name=MLRST_B dir=inout}
L 4 -130 -30 -110 -30 {}
T {MLRST_B} -105 -36 0 0 0.2 0.2 {}
B 5 -132.5 -12.5 -127.5 -7.5 {name=DEN_B dir=inout}
L 4 -130 -10 -110 -10 {}
T {DEN_B} -105 -16 0 0 0.2 0.2 {}
B 5 -132.5 7.5 -127.5 12.5 {name=VBP dir=inout}
L 4 -130 10 -110 10 {}
T {VBP} -105 4 0 0 0.2 0.2 {}
B 5 -132.5 27.5 -127.5 32.5 {name=PG_EN dir=inout}
L 4 -130 30 -110 30 {}
T {PG_EN} -105 24 0 0 0.2 0.2 {}
B 5 -132.5 47.5 -127.5 52.5 {name=MLEN dir=inout}
L 4 -130 50 -110 50 {}
T {MLEN} -105 44 0 0 0.2 0.2 {}
B 5 -132.5 67.5 -127.5 72.5 {name=VDDP dir=inout}
L 4 -130 70 -110 70 {}
T {VDDP} -105 64 0 0 0.2 0.2 {}
B 5 -132.5 87.5 -127.5 92.5 {name=VDD dir=inout}
L 4 -130 90 -110 90 {}
T {VDD} -105 84 0 0 0.2 0.2 {}
B 5 -132.5 107.5 -127.5 112.5 {name=VSS dir=inout}
L 4 -130 110 -110 110 {}
T {VSS} -105 104 0 0 0.2 0.2 {}
B 5 127.5 -72.5 132.5 -67.5 {name=MLOFF dir=inout}
L 4 110 -70 130 -70 {}
T {MLOFF} 105 -76 0 1 0.2 0.2 {}
B 5 127.5 -52.5 132.5 -47.5 {name=MLOFF_B dir=inout}
L 4 110 -50 130 -50 {}
T {MLOFF_B} 105 -56 0 1 0.2 0.2 {}
B 5 127.5 -32.5 132.5 -27.5 {name=EN_B dir=inout}
L 4 110 -30 130 -30 {}
T {EN_B} 105 -36 0 1 0.2 0.2 {}
T {@symname} -100 155 0 0 0.3 0.3 {}
T {@name} -110 -115 0 0 0.2 0.2 {}
