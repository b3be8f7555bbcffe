v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 1 {name=p1 lab=ND}
C {iopin.sym} -200 -380 0 1 {name=p2 lab=NG}
C {iopin.sym} -200 -360 0 1 {name=p3 lab=NS}
C {iopin.sym} -200 -340 0 1 {name=p4 lab=PD}
C {iopin.sym} -200 -320 0 1 {name=p5 lab=PG}
C {iopin.sym} -200 -300 0 1 {name=p6 lab=PS}
C {iopin.sym} -200 -280 0 1 {name=p7 lab=VDD}
C {iopin.sym} -200 -260 0 1 {name=p8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mn
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=ND}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=NG}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=NS}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=Mp
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 30 0 1 {name=l5 sig_type=std_logic lab=PD}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=PG}
C {lab_pin.sym} 320 -30 0 1 {name=l7 sig_type=std_logic lab=PS}
C {lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
