v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 1 {name=p_VBP lab=VBP}
C {iopin.sym} -200 -380 0 1 {name=p_PG_EN lab=PG_EN}
C {iopin.sym} -200 -360 0 1 {name=p_VDDP lab=VDDP}
C {iopin.sym} -200 -340 0 1 {name=p_VDD lab=VDD}
C {iopin.sym} -200 -320 0 1 {name=p_VSS lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Mcore_p_1
W=0.84
L=1.0
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDDP}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=Mcore_p_2
W=0.84
L=1.0
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 170 0 1 {name=l5 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 230 0 1 {name=l7 sig_type=std_logic lab=NR}
C {lab_pin.sym} 20 200 0 1 {name=l8 sig_type=std_logic lab=VDDP}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=Mcore_p_3
W=0.84
L=1.0
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 370 0 1 {name=l9 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} -20 400 0 0 {name=l10 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 430 0 1 {name=l11 sig_type=std_logic lab=NA}
C {lab_pin.sym} 20 400 0 1 {name=l12 sig_type=std_logic lab=VDDP}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=Mcore_p_dummy
W=0.84
L=1.0
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 570 0 1 {name=l13 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} -20 600 0 0 {name=l14 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 20 630 0 1 {name=l15 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 20 600 0 1 {name=l16 sig_type=std_logic lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=Mcore_mn1_1
W=0.84
L=0.5
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 -30 0 1 {name=l17 sig_type=std_logic lab=NA}
C {lab_pin.sym} 280 0 0 0 {name=l18 sig_type=std_logic lab=NR}
C {lab_pin.sym} 320 30 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=Mcore_mn1_dummy
W=0.84
L=0.5
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 170 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 200 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 230 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 200 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=Mcore_mn2_1
W=0.84
L=0.5
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 -30 0 1 {name=l25 sig_type=std_logic lab=NA}
C {lab_pin.sym} 580 0 0 0 {name=l26 sig_type=std_logic lab=NA}
C {lab_pin.sym} 620 30 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=Mcore_mn2_2
W=0.84
L=0.5
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 170 0 1 {name=l29 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 580 200 0 0 {name=l30 sig_type=std_logic lab=NA}
C {lab_pin.sym} 620 230 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 200 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=Mcore_mn2_dummy
W=0.84
L=0.5
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 370 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 400 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 430 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 400 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=Mclamp_nr_1
W=0.42
L=0.15
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 -30 0 1 {name=l37 sig_type=std_logic lab=NR}
C {lab_pin.sym} 880 0 0 0 {name=l38 sig_type=std_logic lab=CLAMP}
C {lab_pin.sym} 920 30 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 0 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=Mclamp_nr_dummy
W=0.42
L=0.15
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 170 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 200 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 230 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 200 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=Mrelease_1
W=0.84
L=0.15
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 -30 0 1 {name=l45 sig_type=std_logic lab=X}
C {lab_pin.sym} 1180 0 0 0 {name=l46 sig_type=std_logic lab=NR}
C {lab_pin.sym} 1220 30 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=Mrelease_dummy
W=0.84
L=0.15
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 170 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 200 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 230 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 200 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=Mswitch_g_1
W=0.42
L=0.15
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 -30 0 1 {name=l53 sig_type=std_logic lab=BG}
C {lab_pin.sym} 1480 0 0 0 {name=l54 sig_type=std_logic lab=BOOST}
C {lab_pin.sym} 1520 30 0 1 {name=l55 sig_type=std_logic lab=NA}
C {lab_pin.sym} 1520 0 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=Mswitch_g_dummy
W=0.42
L=0.15
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 170 0 1 {name=l57 sig_type=std_logic lab=NA}
C {lab_pin.sym} 1480 200 0 0 {name=l58 sig_type=std_logic lab=NA}
C {lab_pin.sym} 1520 230 0 1 {name=l59 sig_type=std_logic lab=NA}
C {lab_pin.sym} 1520 200 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=Mboost_p_1
W=0.84
L=1.0
nf=1
mult=32
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 -30 0 1 {name=l61 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 1780 0 0 0 {name=l62 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1820 30 0 1 {name=l63 sig_type=std_logic lab=BD}
C {lab_pin.sym} 1820 0 0 1 {name=l64 sig_type=std_logic lab=VDDP}
C {sky130_fd_pr/pfet_01v8.sym} 1800 200 0 0 {name=Mboost_p_dummy
W=0.84
L=1.0
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 170 0 1 {name=l65 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 1780 200 0 0 {name=l66 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 1820 230 0 1 {name=l67 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 1820 200 0 1 {name=l68 sig_type=std_logic lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=Mboost_mn2_1
W=0.84
L=0.5
nf=1
mult=32
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 -30 0 1 {name=l69 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2080 0 0 0 {name=l70 sig_type=std_logic lab=BG}
C {lab_pin.sym} 2120 30 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 0 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 200 0 0 {name=Mboost_mn2_dummy
W=0.84
L=0.5
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 170 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2080 200 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 230 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 200 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=Mswitch_d_1
W=2.0
L=0.15
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2420 -30 0 1 {name=l77 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2380 0 0 0 {name=l78 sig_type=std_logic lab=BOOST}
C {lab_pin.sym} 2420 30 0 1 {name=l79 sig_type=std_logic lab=BD}
C {lab_pin.sym} 2420 0 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 200 0 0 {name=Mswitch_d_dummy
W=2.0
L=0.15
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2420 170 0 1 {name=l81 sig_type=std_logic lab=BD}
C {lab_pin.sym} 2380 200 0 0 {name=l82 sig_type=std_logic lab=BD}
C {lab_pin.sym} 2420 230 0 1 {name=l83 sig_type=std_logic lab=BD}
C {lab_pin.sym} 2420 200 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2700 0 0 0 {name=Mground_g_1
W=0.42
L=0.15
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2720 -30 0 1 {name=l85 sig_type=std_logic lab=BG}
C {lab_pin.sym} 2680 0 0 0 {name=l86 sig_type=std_logic lab=BOOST_B}
C {lab_pin.sym} 2720 30 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2720 0 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2700 200 0 0 {name=Mground_g_dummy
W=0.42
L=0.15
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2720 170 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2680 200 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2720 230 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2720 200 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=Mpullup_diode_1
W=0.42
L=1.0
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3020 -30 0 1 {name=l93 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 2980 0 0 0 {name=l94 sig_type=std_logic lab=SU0}
C {lab_pin.sym} 3020 30 0 1 {name=l95 sig_type=std_logic lab=SU0}
C {lab_pin.sym} 3020 0 0 1 {name=l96 sig_type=std_logic lab=VDDP}
C {sky130_fd_pr/pfet_01v8.sym} 3000 200 0 0 {name=Mpullup_diode_dummy
W=0.42
L=1.0
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3020 170 0 1 {name=l97 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 2980 200 0 0 {name=l98 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 3020 230 0 1 {name=l99 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 3020 200 0 1 {name=l100 sig_type=std_logic lab=VDDP}
C {sky130_fd_pr/pfet_01v8.sym} 3300 0 0 0 {name=Mpullup_a_1
W=0.42
L=20
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3320 -30 0 1 {name=l101 sig_type=std_logic lab=SU0}
C {lab_pin.sym} 3280 0 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3320 30 0 1 {name=l103 sig_type=std_logic lab=SU1}
C {lab_pin.sym} 3320 0 0 1 {name=l104 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3300 200 0 0 {name=Mpullup_a_dummy
W=0.42
L=20
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3320 170 0 1 {name=l105 sig_type=std_logic lab=SU0}
C {lab_pin.sym} 3280 200 0 0 {name=l106 sig_type=std_logic lab=SU0}
C {lab_pin.sym} 3320 230 0 1 {name=l107 sig_type=std_logic lab=SU0}
C {lab_pin.sym} 3320 200 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3600 0 0 0 {name=Mpullup_b_1
W=0.42
L=20
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3620 -30 0 1 {name=l109 sig_type=std_logic lab=SU1}
C {lab_pin.sym} 3580 0 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3620 30 0 1 {name=l111 sig_type=std_logic lab=SU2}
C {lab_pin.sym} 3620 0 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3600 200 0 0 {name=Mpullup_b_dummy
W=0.42
L=20
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3620 170 0 1 {name=l113 sig_type=std_logic lab=SU1}
C {lab_pin.sym} 3580 200 0 0 {name=l114 sig_type=std_logic lab=SU1}
C {lab_pin.sym} 3620 230 0 1 {name=l115 sig_type=std_logic lab=SU1}
C {lab_pin.sym} 3620 200 0 1 {name=l116 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3900 0 0 0 {name=Mpullup_c_1
W=0.42
L=20
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3920 -30 0 1 {name=l117 sig_type=std_logic lab=SU2}
C {lab_pin.sym} 3880 0 0 0 {name=l118 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3920 30 0 1 {name=l119 sig_type=std_logic lab=X}
C {lab_pin.sym} 3920 0 0 1 {name=l120 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3900 200 0 0 {name=Mpullup_c_dummy
W=0.42
L=20
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3920 170 0 1 {name=l121 sig_type=std_logic lab=SU2}
C {lab_pin.sym} 3880 200 0 0 {name=l122 sig_type=std_logic lab=SU2}
C {lab_pin.sym} 3920 230 0 1 {name=l123 sig_type=std_logic lab=SU2}
C {lab_pin.sym} 3920 200 0 1 {name=l124 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4200 0 0 0 {name=Mkick_1
W=0.42
L=1.0
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4220 -30 0 1 {name=l125 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 4180 0 0 0 {name=l126 sig_type=std_logic lab=X}
C {lab_pin.sym} 4220 30 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4220 0 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4200 200 0 0 {name=Mkick_dummy
W=0.42
L=1.0
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4220 170 0 1 {name=l129 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4180 200 0 0 {name=l130 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4220 230 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4220 200 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4500 0 0 0 {name=Mcap_x_1
W=2.0
L=2.0
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4520 -30 0 1 {name=l133 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4480 0 0 0 {name=l134 sig_type=std_logic lab=X}
C {lab_pin.sym} 4520 30 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4520 0 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4500 200 0 0 {name=Mcap_x_dummy
W=2.0
L=2.0
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4520 170 0 1 {name=l137 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4480 200 0 0 {name=l138 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4520 230 0 1 {name=l139 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4520 200 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4800 0 0 0 {name=Mcap_vbp_1
W=5.0
L=5.0
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4820 -30 0 1 {name=l141 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4780 0 0 0 {name=l142 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 4820 30 0 1 {name=l143 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4820 0 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4800 200 0 0 {name=Mcap_vbp_dummy
W=5.0
L=5.0
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4820 170 0 1 {name=l145 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4780 200 0 0 {name=l146 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4820 230 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4820 200 0 1 {name=l148 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5100 0 0 0 {name=Mclamp_1
W=1.0
L=0.15
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 5120 -30 0 1 {name=l149 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 5080 0 0 0 {name=l150 sig_type=std_logic lab=CLAMP}
C {lab_pin.sym} 5120 30 0 1 {name=l151 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5120 0 0 1 {name=l152 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5100 200 0 0 {name=Mclamp_dummy
W=1.0
L=0.15
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 5120 170 0 1 {name=l153 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5080 200 0 0 {name=l154 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5120 230 0 1 {name=l155 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5120 200 0 1 {name=l156 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5400 0 0 0 {name=Minv1_n_1
W=0.42
L=0.15
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 5420 -30 0 1 {name=l157 sig_type=std_logic lab=PG_EN_B}
C {lab_pin.sym} 5380 0 0 0 {name=l158 sig_type=std_logic lab=PG_EN}
C {lab_pin.sym} 5420 30 0 1 {name=l159 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5420 0 0 1 {name=l160 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5400 200 0 0 {name=Minv1_n_dummy
W=0.42
L=0.15
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 5420 170 0 1 {name=l161 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5380 200 0 0 {name=l162 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5420 230 0 1 {name=l163 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5420 200 0 1 {name=l164 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 5700 0 0 0 {name=Minv1_p_1
W=0.84
L=0.15
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 5720 -30 0 1 {name=l165 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5680 0 0 0 {name=l166 sig_type=std_logic lab=PG_EN}
C {lab_pin.sym} 5720 30 0 1 {name=l167 sig_type=std_logic lab=PG_EN_B}
C {lab_pin.sym} 5720 0 0 1 {name=l168 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 5700 200 0 0 {name=Minv1_p_dummy
W=0.84
L=0.15
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 5720 170 0 1 {name=l169 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5680 200 0 0 {name=l170 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5720 230 0 1 {name=l171 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5720 200 0 1 {name=l172 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 6000 0 0 0 {name=Minv2_n_1
W=0.42
L=0.15
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 6020 -30 0 1 {name=l173 sig_type=std_logic lab=D1}
C {lab_pin.sym} 5980 0 0 0 {name=l174 sig_type=std_logic lab=M1}
C {lab_pin.sym} 6020 30 0 1 {name=l175 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6020 0 0 1 {name=l176 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 6000 200 0 0 {name=Minv2_n_dummy
W=0.42
L=0.15
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 6020 170 0 1 {name=l177 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5980 200 0 0 {name=l178 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6020 230 0 1 {name=l179 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6020 200 0 1 {name=l180 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 6300 0 0 0 {name=Minv2_p_1
W=0.84
L=0.15
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 6320 -30 0 1 {name=l181 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6280 0 0 0 {name=l182 sig_type=std_logic lab=M1}
C {lab_pin.sym} 6320 30 0 1 {name=l183 sig_type=std_logic lab=D1}
C {lab_pin.sym} 6320 0 0 1 {name=l184 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 6300 200 0 0 {name=Minv2_p_dummy
W=0.84
L=0.15
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 6320 170 0 1 {name=l185 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6280 200 0 0 {name=l186 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6320 230 0 1 {name=l187 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6320 200 0 1 {name=l188 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 6600 0 0 0 {name=Minv3_n_1
W=0.42
L=0.15
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 6620 -30 0 1 {name=l189 sig_type=std_logic lab=D1_B}
C {lab_pin.sym} 6580 0 0 0 {name=l190 sig_type=std_logic lab=D1}
C {lab_pin.sym} 6620 30 0 1 {name=l191 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6620 0 0 1 {name=l192 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 6600 200 0 0 {name=Minv3_n_dummy
W=0.42
L=0.15
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 6620 170 0 1 {name=l193 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6580 200 0 0 {name=l194 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6620 230 0 1 {name=l195 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6620 200 0 1 {name=l196 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 6900 0 0 0 {name=Minv3_p_1
W=0.84
L=0.15
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 6920 -30 0 1 {name=l197 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6880 0 0 0 {name=l198 sig_type=std_logic lab=D1}
C {lab_pin.sym} 6920 30 0 1 {name=l199 sig_type=std_logic lab=D1_B}
C {lab_pin.sym} 6920 0 0 1 {name=l200 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 6900 200 0 0 {name=Minv3_p_dummy
W=0.84
L=0.15
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 6920 170 0 1 {name=l201 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6880 200 0 0 {name=l202 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6920 230 0 1 {name=l203 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6920 200 0 1 {name=l204 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 7200 0 0 0 {name=Minv4_n_1
W=0.42
L=0.15
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 7220 -30 0 1 {name=l205 sig_type=std_logic lab=D2}
C {lab_pin.sym} 7180 0 0 0 {name=l206 sig_type=std_logic lab=M2}
C {lab_pin.sym} 7220 30 0 1 {name=l207 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7220 0 0 1 {name=l208 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 7200 200 0 0 {name=Minv4_n_dummy
W=0.42
L=0.15
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 7220 170 0 1 {name=l209 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7180 200 0 0 {name=l210 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7220 230 0 1 {name=l211 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7220 200 0 1 {name=l212 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 7500 0 0 0 {name=Minv4_p_1
W=0.84
L=0.15
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 7520 -30 0 1 {name=l213 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 7480 0 0 0 {name=l214 sig_type=std_logic lab=M2}
C {lab_pin.sym} 7520 30 0 1 {name=l215 sig_type=std_logic lab=D2}
C {lab_pin.sym} 7520 0 0 1 {name=l216 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 7500 200 0 0 {name=Minv4_p_dummy
W=0.84
L=0.15
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 7520 170 0 1 {name=l217 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 7480 200 0 0 {name=l218 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 7520 230 0 1 {name=l219 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 7520 200 0 1 {name=l220 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 7800 0 0 0 {name=Minv5_n_1
W=0.42
L=0.15
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 7820 -30 0 1 {name=l221 sig_type=std_logic lab=BOOST_B}
C {lab_pin.sym} 7780 0 0 0 {name=l222 sig_type=std_logic lab=BOOST}
C {lab_pin.sym} 7820 30 0 1 {name=l223 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7820 0 0 1 {name=l224 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 7800 200 0 0 {name=Minv5_n_dummy
W=0.42
L=0.15
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 7820 170 0 1 {name=l225 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7780 200 0 0 {name=l226 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7820 230 0 1 {name=l227 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7820 200 0 1 {name=l228 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 8100 0 0 0 {name=Minv5_p_1
W=0.84
L=0.15
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 8120 -30 0 1 {name=l229 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 8080 0 0 0 {name=l230 sig_type=std_logic lab=BOOST}
C {lab_pin.sym} 8120 30 0 1 {name=l231 sig_type=std_logic lab=BOOST_B}
C {lab_pin.sym} 8120 0 0 1 {name=l232 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 8100 200 0 0 {name=Minv5_p_dummy
W=0.84
L=0.15
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 8120 170 0 1 {name=l233 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 8080 200 0 0 {name=l234 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 8120 230 0 1 {name=l235 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 8120 200 0 1 {name=l236 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 8400 0 0 0 {name=Mdelay1_c_1
W=2.0
L=2.0
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 8420 -30 0 1 {name=l237 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 8380 0 0 0 {name=l238 sig_type=std_logic lab=M1}
C {lab_pin.sym} 8420 30 0 1 {name=l239 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 8420 0 0 1 {name=l240 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 8400 200 0 0 {name=Mdelay1_c_dummy
W=2.0
L=2.0
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 8420 170 0 1 {name=l241 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 8380 200 0 0 {name=l242 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 8420 230 0 1 {name=l243 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 8420 200 0 1 {name=l244 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 8700 0 0 0 {name=Mdelay2_c_1
W=2.0
L=2.0
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 8720 -30 0 1 {name=l245 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 8680 0 0 0 {name=l246 sig_type=std_logic lab=M2}
C {lab_pin.sym} 8720 30 0 1 {name=l247 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 8720 0 0 1 {name=l248 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 8700 200 0 0 {name=Mdelay2_c_dummy
W=2.0
L=2.0
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 8720 170 0 1 {name=l249 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 8680 200 0 0 {name=l250 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 8720 230 0 1 {name=l251 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 8720 200 0 1 {name=l252 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 9000 0 0 0 {name=Mnand_n1_1
W=0.42
L=0.15
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 9020 -30 0 1 {name=l253 sig_type=std_logic lab=NC}
C {lab_pin.sym} 8980 0 0 0 {name=l254 sig_type=std_logic lab=D1}
C {lab_pin.sym} 9020 30 0 1 {name=l255 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 9020 0 0 1 {name=l256 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 9000 200 0 0 {name=Mnand_n1_dummy
W=0.42
L=0.15
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 9020 170 0 1 {name=l257 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 8980 200 0 0 {name=l258 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 9020 230 0 1 {name=l259 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 9020 200 0 1 {name=l260 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 9300 0 0 0 {name=Mnand_n2_1
W=0.42
L=0.15
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 9320 -30 0 1 {name=l261 sig_type=std_logic lab=CLAMP}
C {lab_pin.sym} 9280 0 0 0 {name=l262 sig_type=std_logic lab=PG_EN}
C {lab_pin.sym} 9320 30 0 1 {name=l263 sig_type=std_logic lab=NC}
C {lab_pin.sym} 9320 0 0 1 {name=l264 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 9300 200 0 0 {name=Mnand_n2_dummy
W=0.42
L=0.15
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 9320 170 0 1 {name=l265 sig_type=std_logic lab=NC}
C {lab_pin.sym} 9280 200 0 0 {name=l266 sig_type=std_logic lab=NC}
C {lab_pin.sym} 9320 230 0 1 {name=l267 sig_type=std_logic lab=NC}
C {lab_pin.sym} 9320 200 0 1 {name=l268 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 9600 0 0 0 {name=Mnand_p1_1
W=0.84
L=0.15
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 9620 -30 0 1 {name=l269 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 9580 0 0 0 {name=l270 sig_type=std_logic lab=PG_EN}
C {lab_pin.sym} 9620 30 0 1 {name=l271 sig_type=std_logic lab=CLAMP}
C {lab_pin.sym} 9620 0 0 1 {name=l272 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 9600 200 0 0 {name=Mnand_p1_dummy
W=0.84
L=0.15
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 9620 170 0 1 {name=l273 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 9580 200 0 0 {name=l274 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 9620 230 0 1 {name=l275 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 9620 200 0 1 {name=l276 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 9900 0 0 0 {name=Mnand_p2_1
W=0.84
L=0.15
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 9920 -30 0 1 {name=l277 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 9880 0 0 0 {name=l278 sig_type=std_logic lab=D1}
C {lab_pin.sym} 9920 30 0 1 {name=l279 sig_type=std_logic lab=CLAMP}
C {lab_pin.sym} 9920 0 0 1 {name=l280 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 9900 200 0 0 {name=Mnand_p2_dummy
W=0.84
L=0.15
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 9920 170 0 1 {name=l281 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 9880 200 0 0 {name=l282 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 9920 230 0 1 {name=l283 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 9920 200 0 1 {name=l284 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 10200 0 0 0 {name=Mnor_n1_1
W=0.42
L=0.15
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 10220 -30 0 1 {name=l285 sig_type=std_logic lab=BOOST}
C {lab_pin.sym} 10180 0 0 0 {name=l286 sig_type=std_logic lab=D1_B}
C {lab_pin.sym} 10220 30 0 1 {name=l287 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 10220 0 0 1 {name=l288 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 10200 200 0 0 {name=Mnor_n1_dummy
W=0.42
L=0.15
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 10220 170 0 1 {name=l289 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 10180 200 0 0 {name=l290 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 10220 230 0 1 {name=l291 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 10220 200 0 1 {name=l292 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 10500 0 0 0 {name=Mnor_n2_1
W=0.42
L=0.15
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 10520 -30 0 1 {name=l293 sig_type=std_logic lab=BOOST}
C {lab_pin.sym} 10480 0 0 0 {name=l294 sig_type=std_logic lab=D2}
C {lab_pin.sym} 10520 30 0 1 {name=l295 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 10520 0 0 1 {name=l296 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 10500 200 0 0 {name=Mnor_n2_dummy
W=0.42
L=0.15
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 10520 170 0 1 {name=l297 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 10480 200 0 0 {name=l298 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 10520 230 0 1 {name=l299 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 10520 200 0 1 {name=l300 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 10800 0 0 0 {name=Mnor_p1_1
W=0.84
L=0.15
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 10820 -30 0 1 {name=l301 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 10780 0 0 0 {name=l302 sig_type=std_logic lab=D2}
C {lab_pin.sym} 10820 30 0 1 {name=l303 sig_type=std_logic lab=NB}
C {lab_pin.sym} 10820 0 0 1 {name=l304 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 10800 200 0 0 {name=Mnor_p1_dummy
W=0.84
L=0.15
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 10820 170 0 1 {name=l305 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 10780 200 0 0 {name=l306 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 10820 230 0 1 {name=l307 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 10820 200 0 1 {name=l308 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 11100 0 0 0 {name=Mnor_p2_1
W=0.84
L=0.15
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 11120 -30 0 1 {name=l309 sig_type=std_logic lab=NB}
C {lab_pin.sym} 11080 0 0 0 {name=l310 sig_type=std_logic lab=D1_B}
C {lab_pin.sym} 11120 30 0 1 {name=l311 sig_type=std_logic lab=BOOST}
C {lab_pin.sym} 11120 0 0 1 {name=l312 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 11100 200 0 0 {name=Mnor_p2_dummy
W=0.84
L=0.15
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 11120 170 0 1 {name=l313 sig_type=std_logic lab=NB}
C {lab_pin.sym} 11080 200 0 0 {name=l314 sig_type=std_logic lab=NB}
C {lab_pin.sym} 11120 230 0 1 {name=l315 sig_type=std_logic lab=NB}
C {lab_pin.sym} 11120 200 0 1 {name=l316 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 1400 0 0 {name=Rres_1
L=19.0
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 1370 0 1 {name=l317 sig_type=std_logic lab=NR}
C {lab_pin.sym} 0 1430 0 1 {name=l318 sig_type=std_logic lab=RES_1}
C {lab_pin.sym} -20 1400 0 0 {name=l319 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 1400 0 0 {name=Rres_2
L=19.0
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 1370 0 1 {name=l320 sig_type=std_logic lab=RES_1}
C {lab_pin.sym} 200 1430 0 1 {name=l321 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 1400 0 0 {name=l322 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 400 1400 0 0 {name=Rrc1_1
L=3.0
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 1370 0 1 {name=l323 sig_type=std_logic lab=PG_EN_B}
C {lab_pin.sym} 400 1430 0 1 {name=l324 sig_type=std_logic lab=M1}
C {lab_pin.sym} 380 1400 0 0 {name=l325 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 1400 0 0 {name=Rrc2_1
L=8.0
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 1370 0 1 {name=l326 sig_type=std_logic lab=D1_B}
C {lab_pin.sym} 600 1430 0 1 {name=l327 sig_type=std_logic lab=RC2_1}
C {lab_pin.sym} 580 1400 0 0 {name=l328 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 800 1400 0 0 {name=Rrc2_2
L=8.0
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 1370 0 1 {name=l329 sig_type=std_logic lab=RC2_1}
C {lab_pin.sym} 800 1430 0 1 {name=l330 sig_type=std_logic lab=M2}
C {lab_pin.sym} 780 1400 0 0 {name=l331 sig_type=std_logic lab=VSS}
