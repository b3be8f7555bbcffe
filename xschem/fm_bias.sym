v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -110 -70 110 -70 {}
L 4 -110 70 110 70 {}
L 4 -110 -70 -110 70 {}
L 4 110 -70 110 70 {}
B 5 -132.5 -62.5 -127.5 -57.5 {name=VBP dir=inout}
L 4 -130 -60 -110 -60 {}
T {VBP} -105 -66 0 0 0.2 0.2 {}
B 5 -132.5 -32.5 -127.5 -27.5 {name=PG_EN dir=inout}
L 4 -130 -30 -110 -30 {}
T {PG_EN} -105 -36 0 0 0.2 0.2 {}
B 5 -132.5 -2.5 -127.5 2.5 {name=VDDP dir=inout}
L 4 -130 0 -110 0 {}
T {VDDP} -105 -6 0 0 0.2 0.2 {}
B 5 -132.5 27.5 -127.5 32.5 {name=VDD dir=inout}
L 4 -130 30 -110 30 {}
T {VDD} -105 24 0 0 0.2 0.2 {}
B 5 -132.5 57.5 -127.5 62.5 {name=VSS dir=inout}
L 4 -130 60 -110 60 {}
T {VSS} -105 54 0 0 0.2 0.2 {}
T {@symname} -60 -90 0 0 0.3 0.3 {}
T {@name} 115 -90 0 0 0.2 0.2 {}
