v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 1 {name=p1 lab=MLOFF_B}
C {iopin.sym} -400 -580 0 1 {name=p2 lab=MLEN}
C {iopin.sym} -400 -560 0 1 {name=p3 lab=EN_B}
C {iopin.sym} -400 -540 0 1 {name=p4 lab=VDDP}
C {iopin.sym} -400 -520 0 1 {name=p5 lab=VDD}
C {iopin.sym} -400 -500 0 1 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=Mnand_n1
W=0.42
L=0.15
nf=1
mult="tcleval([expr round($fm::sense(en_nand_w) / 0.42)])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 270 0 1 {name=l17 sig_type=std_logic lab=EN_B}
C {lab_pin.sym} -20 300 0 0 {name=l18 sig_type=std_logic lab=MLEN}
C {lab_pin.sym} 20 330 0 1 {name=l19 sig_type=std_logic lab=NX}
C {lab_pin.sym} 20 300 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=Mnand_n2
W=0.42
L=0.15
nf=1
mult="tcleval([expr round($fm::sense(en_nand_w) / 0.42)])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 270 0 1 {name=l21 sig_type=std_logic lab=NX}
C {lab_pin.sym} 280 300 0 0 {name=l22 sig_type=std_logic lab=MLOFF_B}
C {lab_pin.sym} 320 330 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 300 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=Mnand_p1
W=0.42
L=0.15
nf=1
mult="tcleval([expr round($fm::sense(en_nand_w) / 0.42)])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 270 0 1 {name=l25 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 580 300 0 0 {name=l26 sig_type=std_logic lab=MLEN}
C {lab_pin.sym} 620 330 0 1 {name=l27 sig_type=std_logic lab=EN_B}
C {lab_pin.sym} 620 300 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 300 0 0 {name=Mnand_p2
W=0.42
L=0.15
nf=1
mult="tcleval([expr round($fm::sense(en_nand_w) / 0.42)])"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 270 0 1 {name=l29 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 880 300 0 0 {name=l30 sig_type=std_logic lab=MLOFF_B}
C {lab_pin.sym} 920 330 0 1 {name=l31 sig_type=std_logic lab=EN_B}
C {lab_pin.sym} 920 300 0 1 {name=l32 sig_type=std_logic lab=VDD}
