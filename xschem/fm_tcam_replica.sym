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
B 5 -132.5 -32.5 -127.5 -27.5 {name=ML dir=inout}
L 4 -130 -30 -110 -30 {}
T {ML} -105 -36 0 0 0.2 0.2 {}
B 5 127.5 -52.5 132.5 -47.5 {name=BL1 dir=inout}
L 4 110 -50 130 -50 {}
T {BL1} 105 -56 0 1 0.2 0.2 {}
B 5 127.5 -32.5 132.5 -27.5 {name=SL1 dir=inout}
L 4 110 -30 130 -30 {}
T {SL1} 105 -36 0 1 0.2 0.2 {}
B 5 127.5 -12.5 132.5 -7.5 {name=BL1B dir=inout}
L 4 110 -10 130 -10 {}
T {BL1B} 105 -16 0 1 0.2 0.2 {}
B 5 127.5 7.5 132.5 12.5 {name=BL2B dir=inout}
L 4 110 10 130 10 {}
T {BL2B} 105 4 0 1 0.2 0.2 {}
B 5 127.5 27.5 132.5 32.5 {name=SL2 dir=inout}
L 4 110 30 130 30 {}
T {SL2} 105 24 0 1 0.2 0.2 {}
B 5 127.5 47.5 132.5 52.5 {name=BL2 dir=inout}
L 4 110 50 130 50 {}
T {BL2} 105 44 0 1 0.2 0.2 {}
B 5 -132.5 -12.5 -127.5 -7.5 {name=VDD dir=inout}
L 4 -130 -10 -110 -10 {}
T {VDD} -105 -16 0 0 0.2 0.2 {}
B 5 -132.5 7.5 -127.5 12.5 {name=VSS dir=inout}
L 4 -130 10 -110 10 {}
T {VSS} -105 4 0 0 0.2 0.2 {}
B 5 -132.5 27.5 -127.5 32.5 {name=VPB dir=inout}
L 4 -130 30 -110 30 {}
T {VPB} -105 24 0 0 0.2 0.2 {}
B 5 -132.5 47.5 -127.5 52.5 {name=VNB dir=inout}
L 4 -130 50 -110 50 {}
T {VNB} -105 44 0 0 0.2 0.2 {}
T {@symname} -100 75 0 0 0.3 0.3 {}
T {@name} -110 -95 0 0 0.2 0.2 {}
