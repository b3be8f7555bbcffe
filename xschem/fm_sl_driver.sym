v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -110 -110 110 -110 {}
L 4 -110 110 110 110 {}
L 4 -110 -110 -110 110 {}
L 4 110 -110 110 110 {}
B 5 -132.5 -92.5 -127.5 -87.5 {name=K dir=inout}
L 4 -130 -90 -110 -90 {}
T {K} -105 -96 0 0 0.2 0.2 {}
B 5 -132.5 -72.5 -127.5 -67.5 {name=M dir=inout}
L 4 -130 -70 -110 -70 {}
T {M} -105 -76 0 0 0.2 0.2 {}
B 5 -132.5 -52.5 -127.5 -47.5 {name=EQ dir=inout}
L 4 -130 -50 -110 -50 {}
T {EQ} -105 -56 0 0 0.2 0.2 {}
B 5 -132.5 -32.5 -127.5 -27.5 {name=PG_EN_B dir=inout}
L 4 -130 -30 -110 -30 {}
T {PG_EN_B} -105 -36 0 0 0.2 0.2 {}
B 5 127.5 -92.5 132.5 -87.5 {name=SL1 dir=inout}
L 4 110 -90 130 -90 {}
T {SL1} 105 -96 0 1 0.2 0.2 {}
B 5 127.5 -72.5 132.5 -67.5 {name=SL2 dir=inout}
L 4 110 -70 130 -70 {}
T {SL2} 105 -76 0 1 0.2 0.2 {}
B 5 -132.5 -12.5 -127.5 -7.5 {name=VDDP dir=inout}
L 4 -130 -10 -110 -10 {}
T {VDDP} -105 -16 0 0 0.2 0.2 {}
B 5 -132.5 7.5 -127.5 12.5 {name=VDD dir=inout}
L 4 -130 10 -110 10 {}
T {VDD} -105 4 0 0 0.2 0.2 {}
B 5 -132.5 27.5 -127.5 32.5 {name=VSS dir=inout}
L 4 -130 30 -110 30 {}
T {VSS} -105 24 0 0 0.2 0.2 {}
T {@symname} -100 115 0 0 0.3 0.3 {}
T {@name} -110 -135 0 0 0.2 0.2 {}
