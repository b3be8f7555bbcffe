v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 1 {name=p1 lab=K}
C {iopin.sym} -400 -580 0 1 {name=p2 lab=M}
C {iopin.sym} -400 -560 0 1 {name=p3 lab=EQ}
C {iopin.sym} -400 -540 0 1 {name=p4 lab=PG_EN_B}
C {iopin.sym} -400 -520 0 1 {name=p5 lab=SL1}
C {iopin.sym} -400 -500 0 1 {name=p6 lab=SL2}
C {iopin.sym} -400 -480 0 1 {name=p7 lab=VDDP}
C {iopin.sym} -400 -460 0 1 {name=p8 lab=VDD}
C {iopin.sym} -400 -440 0 1 {name=p9 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MIK1n
W="tcleval($fm::driver(kb_n_w))"
L="tcleval($fm::driver(l))"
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
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=KB}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=K}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MIK1p
W="tcleval($fm::driver(kb_p_w))"
L="tcleval($fm::driver(l))"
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
C {lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=K}
C {lab_pin.sym} 320 30 0 1 {name=l7 sig_type=std_logic lab=KB}
C {lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MIK2n
W="tcleval($fm::driver(inv_n_w))"
L="tcleval($fm::driver(l))"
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
C {lab_pin.sym} 620 -30 0 1 {name=l9 sig_type=std_logic lab=KD}
C {lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=KB}
C {lab_pin.sym} 620 30 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MIK2p
W="tcleval($fm::driver(inv_p_w))"
L="tcleval($fm::driver(l))"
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
C {lab_pin.sym} 920 -30 0 1 {name=l13 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=KB}
C {lab_pin.sym} 920 30 0 1 {name=l15 sig_type=std_logic lab=KD}
C {lab_pin.sym} 920 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MIK3n
W="tcleval($fm::driver(inv_n_w))"
L="tcleval($fm::driver(l))"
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
C {lab_pin.sym} 1220 -30 0 1 {name=l17 sig_type=std_logic lab=KBD}
C {lab_pin.sym} 1180 0 0 0 {name=l18 sig_type=std_logic lab=KD}
C {lab_pin.sym} 1220 30 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MIK3p
W="tcleval($fm::driver(inv_p_w))"
L="tcleval($fm::driver(l))"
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
C {lab_pin.sym} 1520 -30 0 1 {name=l21 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 1480 0 0 0 {name=l22 sig_type=std_logic lab=KD}
C {lab_pin.sym} 1520 30 0 1 {name=l23 sig_type=std_logic lab=KBD}
C {lab_pin.sym} 1520 0 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MIK4n
W="tcleval($fm::driver(inv_n_w))"
L="tcleval($fm::driver(l))"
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
C {lab_pin.sym} 1820 -30 0 1 {name=l25 sig_type=std_logic lab=KDD}
C {lab_pin.sym} 1780 0 0 0 {name=l26 sig_type=std_logic lab=KBD}
C {lab_pin.sym} 1820 30 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 0 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MIK4p
W="tcleval($fm::driver(inv_p_w))"
L="tcleval($fm::driver(l))"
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
C {lab_pin.sym} 20 270 0 1 {name=l29 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} -20 300 0 0 {name=l30 sig_type=std_logic lab=KBD}
C {lab_pin.sym} 20 330 0 1 {name=l31 sig_type=std_logic lab=KDD}
C {lab_pin.sym} 20 300 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MIMn
W="tcleval($fm::driver(inv_n_w))"
L="tcleval($fm::driver(l))"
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
C {lab_pin.sym} 320 270 0 1 {name=l33 sig_type=std_logic lab=MB}
C {lab_pin.sym} 280 300 0 0 {name=l34 sig_type=std_logic lab=M}
C {lab_pin.sym} 320 330 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 300 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=MIMp
W="tcleval($fm::driver(inv_p_w))"
L="tcleval($fm::driver(l))"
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
C {lab_pin.sym} 620 270 0 1 {name=l37 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 580 300 0 0 {name=l38 sig_type=std_logic lab=M}
C {lab_pin.sym} 620 330 0 1 {name=l39 sig_type=std_logic lab=MB}
C {lab_pin.sym} 620 300 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=ME1
W="tcleval($fm::driver(eqd_n_w))"
L="tcleval($fm::driver(l))"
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
C {lab_pin.sym} 920 270 0 1 {name=l41 sig_type=std_logic lab=EQL_B}
C {lab_pin.sym} 880 300 0 0 {name=l42 sig_type=std_logic lab=EQ}
C {lab_pin.sym} 920 330 0 1 {name=l43 sig_type=std_logic lab=X}
C {lab_pin.sym} 920 300 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=ME2
W="tcleval($fm::driver(eqd_n_w))"
L="tcleval($fm::driver(l))"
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
C {lab_pin.sym} 1220 270 0 1 {name=l45 sig_type=std_logic lab=X}
C {lab_pin.sym} 1180 300 0 0 {name=l46 sig_type=std_logic lab=SL1}
C {lab_pin.sym} 1220 330 0 1 {name=l47 sig_type=std_logic lab=Y1}
C {lab_pin.sym} 1220 300 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=ME3
W="tcleval($fm::driver(eqd_n_w))"
L="tcleval($fm::driver(l))"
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
C {lab_pin.sym} 1520 270 0 1 {name=l49 sig_type=std_logic lab=Y1}
C {lab_pin.sym} 1480 300 0 0 {name=l50 sig_type=std_logic lab=KB}
C {lab_pin.sym} 1520 330 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 300 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=ME4
W="tcleval($fm::driver(eqd_n_w))"
L="tcleval($fm::driver(l))"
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
C {lab_pin.sym} 1820 270 0 1 {name=l53 sig_type=std_logic lab=X}
C {lab_pin.sym} 1780 300 0 0 {name=l54 sig_type=std_logic lab=SL2}
C {lab_pin.sym} 1820 330 0 1 {name=l55 sig_type=std_logic lab=Y2}
C {lab_pin.sym} 1820 300 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=ME5
W="tcleval($fm::driver(eqd_n_w))"
L="tcleval($fm::driver(l))"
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
C {lab_pin.sym} 20 570 0 1 {name=l57 sig_type=std_logic lab=Y2}
C {lab_pin.sym} -20 600 0 0 {name=l58 sig_type=std_logic lab=K}
C {lab_pin.sym} 20 630 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=MEP
W="tcleval($fm::driver(eqd_p_w))"
L="tcleval($fm::driver(l))"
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
C {lab_pin.sym} 320 570 0 1 {name=l61 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 280 600 0 0 {name=l62 sig_type=std_logic lab=EQ}
C {lab_pin.sym} 320 630 0 1 {name=l63 sig_type=std_logic lab=EQL_B}
C {lab_pin.sym} 320 600 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MIEn
W="tcleval($fm::driver(eql_n_w))"
L="tcleval($fm::driver(l))"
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
C {lab_pin.sym} 620 570 0 1 {name=l65 sig_type=std_logic lab=EQL}
C {lab_pin.sym} 580 600 0 0 {name=l66 sig_type=std_logic lab=EQL_B}
C {lab_pin.sym} 620 630 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 600 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 600 0 0 {name=MIEp
W="tcleval($fm::driver(eql_p_w))"
L="tcleval($fm::driver(l))"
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
C {lab_pin.sym} 920 570 0 1 {name=l69 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 880 600 0 0 {name=l70 sig_type=std_logic lab=EQL_B}
C {lab_pin.sym} 920 630 0 1 {name=l71 sig_type=std_logic lab=EQL}
C {lab_pin.sym} 920 600 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MU1n1
W="tcleval($fm::driver(pu_n_w))"
L="tcleval($fm::driver(l))"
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
C {lab_pin.sym} 1220 570 0 1 {name=l73 sig_type=std_logic lab=PU1_B}
C {lab_pin.sym} 1180 600 0 0 {name=l74 sig_type=std_logic lab=KD}
C {lab_pin.sym} 1220 630 0 1 {name=l75 sig_type=std_logic lab=U1A}
C {lab_pin.sym} 1220 600 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=MU1n2
W="tcleval($fm::driver(pu_n_w))"
L="tcleval($fm::driver(l))"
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
C {lab_pin.sym} 1520 570 0 1 {name=l77 sig_type=std_logic lab=U1A}
C {lab_pin.sym} 1480 600 0 0 {name=l78 sig_type=std_logic lab=MB}
C {lab_pin.sym} 1520 630 0 1 {name=l79 sig_type=std_logic lab=U1B}
C {lab_pin.sym} 1520 600 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=MU1n3
W="tcleval($fm::driver(pu_n_w))"
L="tcleval($fm::driver(l))"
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
C {lab_pin.sym} 1820 570 0 1 {name=l81 sig_type=std_logic lab=U1B}
C {lab_pin.sym} 1780 600 0 0 {name=l82 sig_type=std_logic lab=EQL_B}
C {lab_pin.sym} 1820 630 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 600 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MU1p1
W="tcleval($fm::driver(pu_p_w))"
L="tcleval($fm::driver(l))"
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
C {lab_pin.sym} 20 870 0 1 {name=l85 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} -20 900 0 0 {name=l86 sig_type=std_logic lab=KD}
C {lab_pin.sym} 20 930 0 1 {name=l87 sig_type=std_logic lab=PU1_B}
C {lab_pin.sym} 20 900 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 900 0 0 {name=MU1p2
W="tcleval($fm::driver(pu_p_w))"
L="tcleval($fm::driver(l))"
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
C {lab_pin.sym} 320 870 0 1 {name=l89 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 280 900 0 0 {name=l90 sig_type=std_logic lab=MB}
C {lab_pin.sym} 320 930 0 1 {name=l91 sig_type=std_logic lab=PU1_B}
C {lab_pin.sym} 320 900 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 900 0 0 {name=MU1p3
W="tcleval($fm::driver(pu_p_w))"
L="tcleval($fm::driver(l))"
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
C {lab_pin.sym} 620 870 0 1 {name=l93 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 580 900 0 0 {name=l94 sig_type=std_logic lab=EQL_B}
C {lab_pin.sym} 620 930 0 1 {name=l95 sig_type=std_logic lab=PU1_B}
C {lab_pin.sym} 620 900 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 900 0 0 {name=MU2n1
W="tcleval($fm::driver(pu_n_w))"
L="tcleval($fm::driver(l))"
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
C {lab_pin.sym} 920 870 0 1 {name=l97 sig_type=std_logic lab=PU2_B}
C {lab_pin.sym} 880 900 0 0 {name=l98 sig_type=std_logic lab=KBD}
C {lab_pin.sym} 920 930 0 1 {name=l99 sig_type=std_logic lab=U2A}
C {lab_pin.sym} 920 900 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=MU2n2
W="tcleval($fm::driver(pu_n_w))"
L="tcleval($fm::driver(l))"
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
C {lab_pin.sym} 1220 870 0 1 {name=l101 sig_type=std_logic lab=U2A}
C {lab_pin.sym} 1180 900 0 0 {name=l102 sig_type=std_logic lab=MB}
C {lab_pin.sym} 1220 930 0 1 {name=l103 sig_type=std_logic lab=U2B}
C {lab_pin.sym} 1220 900 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 900 0 0 {name=MU2n3
W="tcleval($fm::driver(pu_n_w))"
L="tcleval($fm::driver(l))"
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
C {lab_pin.sym} 1520 870 0 1 {name=l105 sig_type=std_logic lab=U2B}
C {lab_pin.sym} 1480 900 0 0 {name=l106 sig_type=std_logic lab=EQL_B}
C {lab_pin.sym} 1520 930 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 900 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 900 0 0 {name=MU2p1
W="tcleval($fm::driver(pu_p_w))"
L="tcleval($fm::driver(l))"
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
C {lab_pin.sym} 1820 870 0 1 {name=l109 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 1780 900 0 0 {name=l110 sig_type=std_logic lab=KBD}
C {lab_pin.sym} 1820 930 0 1 {name=l111 sig_type=std_logic lab=PU2_B}
C {lab_pin.sym} 1820 900 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MU2p2
W="tcleval($fm::driver(pu_p_w))"
L="tcleval($fm::driver(l))"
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
C {lab_pin.sym} 20 1170 0 1 {name=l113 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} -20 1200 0 0 {name=l114 sig_type=std_logic lab=MB}
C {lab_pin.sym} 20 1230 0 1 {name=l115 sig_type=std_logic lab=PU2_B}
C {lab_pin.sym} 20 1200 0 1 {name=l116 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 1200 0 0 {name=MU2p3
W="tcleval($fm::driver(pu_p_w))"
L="tcleval($fm::driver(l))"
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
C {lab_pin.sym} 320 1170 0 1 {name=l117 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 280 1200 0 0 {name=l118 sig_type=std_logic lab=EQL_B}
C {lab_pin.sym} 320 1230 0 1 {name=l119 sig_type=std_logic lab=PU2_B}
C {lab_pin.sym} 320 1200 0 1 {name=l120 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=MD1n1
W="tcleval($fm::driver(pd_n_w))"
L="tcleval($fm::driver(l))"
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
C {lab_pin.sym} 620 1170 0 1 {name=l121 sig_type=std_logic lab=PD1}
C {lab_pin.sym} 580 1200 0 0 {name=l122 sig_type=std_logic lab=KDD}
C {lab_pin.sym} 620 1230 0 1 {name=l123 sig_type=std_logic lab=D1A}
C {lab_pin.sym} 620 1200 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 1200 0 0 {name=MD1n2
W="tcleval($fm::driver(pd_n_w))"
L="tcleval($fm::driver(l))"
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
C {lab_pin.sym} 920 1170 0 1 {name=l125 sig_type=std_logic lab=D1A}
C {lab_pin.sym} 880 1200 0 0 {name=l126 sig_type=std_logic lab=MB}
C {lab_pin.sym} 920 1230 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 1200 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MD1n3
W="tcleval($fm::driver(pd_n_w))"
L="tcleval($fm::driver(l))"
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
C {lab_pin.sym} 1220 1170 0 1 {name=l129 sig_type=std_logic lab=PD1}
C {lab_pin.sym} 1180 1200 0 0 {name=l130 sig_type=std_logic lab=EQL}
C {lab_pin.sym} 1220 1230 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1200 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1200 0 0 {name=MD1p1
W="tcleval($fm::driver(pd_p_w))"
L="tcleval($fm::driver(l))"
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
C {lab_pin.sym} 1520 1170 0 1 {name=l133 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 1480 1200 0 0 {name=l134 sig_type=std_logic lab=KDD}
C {lab_pin.sym} 1520 1230 0 1 {name=l135 sig_type=std_logic lab=D1P}
C {lab_pin.sym} 1520 1200 0 1 {name=l136 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1200 0 0 {name=MD1p2
W="tcleval($fm::driver(pd_p_w))"
L="tcleval($fm::driver(l))"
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
C {lab_pin.sym} 1820 1170 0 1 {name=l137 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 1780 1200 0 0 {name=l138 sig_type=std_logic lab=MB}
C {lab_pin.sym} 1820 1230 0 1 {name=l139 sig_type=std_logic lab=D1P}
C {lab_pin.sym} 1820 1200 0 1 {name=l140 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=MD1p3
W="tcleval($fm::driver(pd_p_w))"
L="tcleval($fm::driver(l))"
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
C {lab_pin.sym} 20 1470 0 1 {name=l141 sig_type=std_logic lab=D1P}
C {lab_pin.sym} -20 1500 0 0 {name=l142 sig_type=std_logic lab=EQL}
C {lab_pin.sym} 20 1530 0 1 {name=l143 sig_type=std_logic lab=PD1}
C {lab_pin.sym} 20 1500 0 1 {name=l144 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 1500 0 0 {name=MD2n1
W="tcleval($fm::driver(pd_n_w))"
L="tcleval($fm::driver(l))"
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
C {lab_pin.sym} 320 1470 0 1 {name=l145 sig_type=std_logic lab=PD2}
C {lab_pin.sym} 280 1500 0 0 {name=l146 sig_type=std_logic lab=KBD}
C {lab_pin.sym} 320 1530 0 1 {name=l147 sig_type=std_logic lab=D2A}
C {lab_pin.sym} 320 1500 0 1 {name=l148 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 1500 0 0 {name=MD2n2
W="tcleval($fm::driver(pd_n_w))"
L="tcleval($fm::driver(l))"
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
C {lab_pin.sym} 620 1470 0 1 {name=l149 sig_type=std_logic lab=D2A}
C {lab_pin.sym} 580 1500 0 0 {name=l150 sig_type=std_logic lab=MB}
C {lab_pin.sym} 620 1530 0 1 {name=l151 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 1500 0 1 {name=l152 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 1500 0 0 {name=MD2n3
W="tcleval($fm::driver(pd_n_w))"
L="tcleval($fm::driver(l))"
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
C {lab_pin.sym} 920 1470 0 1 {name=l153 sig_type=std_logic lab=PD2}
C {lab_pin.sym} 880 1500 0 0 {name=l154 sig_type=std_logic lab=EQL}
C {lab_pin.sym} 920 1530 0 1 {name=l155 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 1500 0 1 {name=l156 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1500 0 0 {name=MD2p1
W="tcleval($fm::driver(pd_p_w))"
L="tcleval($fm::driver(l))"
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
C {lab_pin.sym} 1220 1470 0 1 {name=l157 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 1180 1500 0 0 {name=l158 sig_type=std_logic lab=KBD}
C {lab_pin.sym} 1220 1530 0 1 {name=l159 sig_type=std_logic lab=D2P}
C {lab_pin.sym} 1220 1500 0 1 {name=l160 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1500 0 0 {name=MD2p2
W="tcleval($fm::driver(pd_p_w))"
L="tcleval($fm::driver(l))"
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
C {lab_pin.sym} 1520 1470 0 1 {name=l161 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 1480 1500 0 0 {name=l162 sig_type=std_logic lab=MB}
C {lab_pin.sym} 1520 1530 0 1 {name=l163 sig_type=std_logic lab=D2P}
C {lab_pin.sym} 1520 1500 0 1 {name=l164 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1500 0 0 {name=MD2p3
W="tcleval($fm::driver(pd_p_w))"
L="tcleval($fm::driver(l))"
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
C {lab_pin.sym} 1820 1470 0 1 {name=l165 sig_type=std_logic lab=D2P}
C {lab_pin.sym} 1780 1500 0 0 {name=l166 sig_type=std_logic lab=EQL}
C {lab_pin.sym} 1820 1530 0 1 {name=l167 sig_type=std_logic lab=PD2}
C {lab_pin.sym} 1820 1500 0 1 {name=l168 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=MO1
W="tcleval($fm::sense(drv_p_w))"
L="tcleval($fm::driver(l))"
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
C {lab_pin.sym} 20 1770 0 1 {name=l169 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} -20 1800 0 0 {name=l170 sig_type=std_logic lab=PU1_B}
C {lab_pin.sym} 20 1830 0 1 {name=l171 sig_type=std_logic lab=SL1}
C {lab_pin.sym} 20 1800 0 1 {name=l172 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 1800 0 0 {name=MO2
W="tcleval($fm::sense(drv_p_w))"
L="tcleval($fm::driver(l))"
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
C {lab_pin.sym} 320 1770 0 1 {name=l173 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 280 1800 0 0 {name=l174 sig_type=std_logic lab=PU2_B}
C {lab_pin.sym} 320 1830 0 1 {name=l175 sig_type=std_logic lab=SL2}
C {lab_pin.sym} 320 1800 0 1 {name=l176 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 1800 0 0 {name=MO3
W="tcleval($fm::sense(drv_n_w))"
L="tcleval($fm::driver(l))"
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
C {lab_pin.sym} 620 1770 0 1 {name=l177 sig_type=std_logic lab=SL1}
C {lab_pin.sym} 580 1800 0 0 {name=l178 sig_type=std_logic lab=PD1}
C {lab_pin.sym} 620 1830 0 1 {name=l179 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 1800 0 1 {name=l180 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 1800 0 0 {name=MO4
W="tcleval($fm::sense(drv_n_w))"
L="tcleval($fm::driver(l))"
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
C {lab_pin.sym} 920 1770 0 1 {name=l181 sig_type=std_logic lab=SL2}
C {lab_pin.sym} 880 1800 0 0 {name=l182 sig_type=std_logic lab=PD2}
C {lab_pin.sym} 920 1830 0 1 {name=l183 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 1800 0 1 {name=l184 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1800 0 0 {name=MEQ
W="tcleval($fm::sense(eq_w))"
L="tcleval($fm::driver(l))"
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
C {lab_pin.sym} 1220 1770 0 1 {name=l185 sig_type=std_logic lab=SL1}
C {lab_pin.sym} 1180 1800 0 0 {name=l186 sig_type=std_logic lab=EQL}
C {lab_pin.sym} 1220 1830 0 1 {name=l187 sig_type=std_logic lab=SL2}
C {lab_pin.sym} 1220 1800 0 1 {name=l188 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1800 0 0 {name=MC1
W="tcleval($fm::driver(clamp_w))"
L="tcleval($fm::driver(l))"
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
C {lab_pin.sym} 1520 1770 0 1 {name=l189 sig_type=std_logic lab=SL1}
C {lab_pin.sym} 1480 1800 0 0 {name=l190 sig_type=std_logic lab=PG_EN_B}
C {lab_pin.sym} 1520 1830 0 1 {name=l191 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 1800 0 1 {name=l192 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1800 0 0 {name=MC2
W="tcleval($fm::driver(clamp_w))"
L="tcleval($fm::driver(l))"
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
C {lab_pin.sym} 1820 1770 0 1 {name=l193 sig_type=std_logic lab=SL2}
C {lab_pin.sym} 1780 1800 0 0 {name=l194 sig_type=std_logic lab=PG_EN_B}
C {lab_pin.sym} 1820 1830 0 1 {name=l195 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 1800 0 1 {name=l196 sig_type=std_logic lab=VSS}
