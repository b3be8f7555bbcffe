v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -110 -130 110 -130 {}
L 4 -110 130 110 130 {}
L 4 -110 -130 -110 130 {}
L 4 110 -130 110 130 {}
B 5 -132.5 -112.5 -127.5 -107.5 {name=WL0 dir=inout}
L 4 -130 -110 -110 -110 {}
T {WL0} -105 -116 0 0 0.2 0.2 {}
B 5 -132.5 -92.5 -127.5 -87.5 {name=WL1 dir=inout}
L 4 -130 -90 -110 -90 {}
T {WL1} -105 -96 0 0 0.2 0.2 {}
B 5 -132.5 -72.5 -127.5 -67.5 {name=ML0 dir=inout}
L 4 -130 -70 -110 -70 {}
T {ML0} -105 -76 0 0 0.2 0.2 {}
B 5 -132.5 -52.5 -127.5 -47.5 {name=ML1 dir=inout}
L 4 -130 -50 -110 -50 {}
T {ML1} -105 -56 0 0 0.2 0.2 {}
B 5 127.5 -112.5 132.5 -107.5 {name=BL1_0 dir=inout}
L 4 110 -110 130 -110 {}
T {BL1_0} 105 -116 0 1 0.2 0.2 {}
B 5 127.5 -92.5 132.5 -87.5 {name=SL1_0 dir=inout}
L 4 110 -90 130 -90 {}
T {SL1_0} 105 -96 0 1 0.2 0.2 {}
B 5 127.5 -72.5 132.5 -67.5 {name=BL1B_0 dir=inout}
L 4 110 -70 130 -70 {}
T {BL1B_0} 105 -76 0 1 0.2 0.2 {}
B 5 127.5 -52.5 132.5 -47.5 {name=BL2B_0 dir=inout}
L 4 110 -50 130 -50 {}
T {BL2B_0} 105 -56 0 1 0.2 0.2 {}
B 5 127.5 -32.5 132.5 -27.5 {name=SL2_0 dir=inout}
L 4 110 -30 130 -30 {}
T {SL2_0} 105 -36 0 1 0.2 0.2 {}
B 5 127.5 -12.5 132.5 -7.5 {name=BL2_0 dir=inout}
L 4 110 -10 130 -10 {}
T {BL2_0} 105 -16 0 1 0.2 0.2 {}
B 5 127.5 7.5 132.5 12.5 {name=BL1_1 dir=inout}
L 4 110 10 130 10 {}
T {BL1_1} 105 4 0 1 0.2 0.2 {}
B 5 127.5 27.5 132.5 32.5 {name=SL1_1 dir=inout}
L 4 110 30 130 30 {}
T {SL1_1} 105 24 0 1 0.2 0.2 {}
B 5 127.5 47.5 132.5 52.5 {name=BL1B_1 dir=inout}
L 4 110 50 130 50 {}
T {BL1B_1} 105 44 0 1 0.2 0.2 {}
B 5 127.5 67.5 132.5 72.5 {name=BL2B_1 dir=inout}
L 4 110 70 130 70 {}
T {BL2B_1} 105 64 0 1 0.2 0.2 {}
B 5 127.5 87.5 132.5 92.5 {name=SL2_1 dir=inout}
L 4 110 90 130 90 {}
T {SL2_1} 105 84 0 1 0.2 0.2 {}
B 5 127.5 107.5 132.5 112.5 {name=BL2_1 dir=inout}
L 4 110 110 130 110 {}
T {BL2_1} 105 104 0 1 0.2 0.2 {}
B 5 -132.5 -32.5 -127.5 -27.5 {name=VDD dir=inout}
L 4 -130 -30 -110 -30 {}
T {VDD} -105 -36 0 0 0.2 0.2 {}
B 5 -132.5 -12.5 -127.5 -7.5 {name=VSS dir=inout}
L 4 -130 -10 -110 -10 {}
T {VSS} -105 -16 0 0 0.2 0.2 {}
T {@symname} -100 135 0 0 0.3 0.3 {}
T {@name} -110 -155 0 0 0.2 0.2 {}
