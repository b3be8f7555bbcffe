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
B 5 -132.5 -32.5 -127.5 -27.5 {name=REF dir=inout}
L 4 -130 -30 -110 -30 {}
T {REF} -105 -36 0 0 0.2 0.2 {}
B 5 -132.5 -2.5 -127.5 2.5 {name=OUT dir=inout}
L 4 -130 0 -110 0 {}
T {OUT} -105 -6 0 0 0.2 0.2 {}
B 5 -132.5 27.5 -127.5 32.5 {name=VDD dir=inout}
L 4 -130 30 -110 30 {}
T {VDD} -105 24 0 0 0.2 0.2 {}
T {@symname} -60 -70 0 0 0.3 0.3 {}
T {@name} 115 -70 0 0 0.2 0.2 {}
