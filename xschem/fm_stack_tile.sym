v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -110 -50 110 -50 {}
L 4 -110 50 110 50 {}
L 4 -110 -50 -110 50 {}
L 4 110 -50 110 50 {}
B 5 127.5 -32.5 132.5 -27.5 {name=ML dir=inout}
L 4 110 -30 130 -30 {}
T {ML} 105 -36 0 1 0.2 0.2 {}
B 5 -132.5 -32.5 -127.5 -27.5 {name=SL1 dir=inout}
L 4 -130 -30 -110 -30 {}
T {SL1} -105 -36 0 0 0.2 0.2 {}
B 5 -132.5 -12.5 -127.5 -7.5 {name=SL2 dir=inout}
L 4 -130 -10 -110 -10 {}
T {SL2} -105 -16 0 0 0.2 0.2 {}
B 5 -132.5 7.5 -127.5 12.5 {name=D1 dir=inout}
L 4 -130 10 -110 10 {}
T {D1} -105 4 0 0 0.2 0.2 {}
B 5 -132.5 27.5 -127.5 32.5 {name=D2 dir=inout}
L 4 -130 30 -110 30 {}
T {D2} -105 24 0 0 0.2 0.2 {}
B 5 127.5 -12.5 132.5 -7.5 {name=VDD dir=inout}
L 4 110 -10 130 -10 {}
T {VDD} 105 -16 0 1 0.2 0.2 {}
B 5 127.5 7.5 132.5 12.5 {name=VSS dir=inout}
L 4 110 10 130 10 {}
T {VSS} 105 4 0 1 0.2 0.2 {}
T {@symname} -100 55 0 0 0.3 0.3 {}
T {@name} -110 -75 0 0 0.2 0.2 {}
