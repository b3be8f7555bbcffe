v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 1 {name=p1 lab=ML}
C {iopin.sym} -400 -580 0 1 {name=p2 lab=MLRST}
C {iopin.sym} -400 -560 0 1 {name=p3 lab=MLRST_B}
C {iopin.sym} -400 -540 0 1 {name=p4 lab=EN_B}
C {iopin.sym} -400 -520 0 1 {name=p5 lab=VBP}
C {iopin.sym} -400 -500 0 1 {name=p6 lab=PG_EN}
C {iopin.sym} -400 -480 0 1 {name=p7 lab=MLSO}
C {iopin.sym} -400 -460 0 1 {name=p8 lab=VDDP}
C {iopin.sym} -400 -440 0 1 {name=p9 lab=VDD}
C {iopin.sym} -400 -420 0 1 {name=p10 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=Mrst
W="tcleval($fm::sense(mrst_w))"
L="tcleval($fm::sense(mrst_l))"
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
C {lab_pin.sym} 20 -230 0 1 {name=l1 sig_type=std_logic lab=ML}
C {lab_pin.sym} -20 -200 0 0 {name=l2 sig_type=std_logic lab=MLRST}
C {lab_pin.sym} 20 -170 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -200 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=Msrc
W="tcleval($fm::sense(src_w))"
L="tcleval($fm::sense(src_l))"
nf=1
mult="tcleval($fm::sense(replica_legs))"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 -170 0 1 {name=l5 sig_type=std_logic lab=SRC}
C {lab_pin.sym} 280 -200 0 0 {name=l6 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 320 -230 0 1 {name=l7 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 320 -200 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=Mdummy0
W="tcleval($fm::sense(src_w))"
L="tcleval($fm::sense(src_l))"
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
C {lab_pin.sym} 620 -170 0 1 {name=l9 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 580 -200 0 0 {name=l10 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 620 -230 0 1 {name=l11 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 620 -200 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 -200 0 0 {name=Mdummy1
W="tcleval($fm::sense(src_w))"
L="tcleval($fm::sense(src_l))"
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
C {lab_pin.sym} 920 -170 0 1 {name=l13 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 880 -200 0 0 {name=l14 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 920 -230 0 1 {name=l15 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 920 -200 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=Mdummy2
W="tcleval($fm::sense(src_w))"
L="tcleval($fm::sense(src_l))"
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
C {lab_pin.sym} 1220 -170 0 1 {name=l65 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 1180 -200 0 0 {name=l66 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 1220 -230 0 1 {name=l67 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 1220 -200 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -200 0 0 {name=Mdummy3
W="tcleval($fm::sense(src_w))"
L="tcleval($fm::sense(src_l))"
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
C {lab_pin.sym} 1520 -170 0 1 {name=l69 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 1480 -200 0 0 {name=l70 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 1520 -230 0 1 {name=l71 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 1520 -200 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Men
W="tcleval($fm::sense(men_w))"
L="tcleval($fm::sense(men_l))"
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
C {lab_pin.sym} 20 30 0 1 {name=l17 sig_type=std_logic lab=ML}
C {lab_pin.sym} -20 0 0 0 {name=l18 sig_type=std_logic lab=EN_B}
C {lab_pin.sym} 20 -30 0 1 {name=l19 sig_type=std_logic lab=SRC}
C {lab_pin.sym} 20 0 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=Msns
W="tcleval($fm::sense(sns_w))"
L="tcleval($fm::sense(sns_l))"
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
C {lab_pin.sym} 320 -30 0 1 {name=l21 sig_type=std_logic lab=SN}
C {lab_pin.sym} 280 0 0 0 {name=l22 sig_type=std_logic lab=ML}
C {lab_pin.sym} 320 30 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=Mpre
W="tcleval($fm::sense(mpre_w))"
L="tcleval($fm::sense(mpre_l))"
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
C {lab_pin.sym} 620 30 0 1 {name=l25 sig_type=std_logic lab=SN}
C {lab_pin.sym} 580 0 0 0 {name=l26 sig_type=std_logic lab=MLRST_B}
C {lab_pin.sym} 620 -30 0 1 {name=l27 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 620 0 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=Mkeep
W="tcleval($fm::sense(keep_w))"
L="tcleval($fm::sense(keep_l))"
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
C {lab_pin.sym} 920 30 0 1 {name=l29 sig_type=std_logic lab=SN}
C {lab_pin.sym} 880 0 0 0 {name=l30 sig_type=std_logic lab=MLSO_INT}
C {lab_pin.sym} 920 -30 0 1 {name=l31 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 920 0 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=Minv_n
W="tcleval($fm::sense(inv_n_w))"
L="tcleval($fm::sense(inv_l))"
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
C {lab_pin.sym} 20 170 0 1 {name=l33 sig_type=std_logic lab=MLSO_INT}
C {lab_pin.sym} -20 200 0 0 {name=l34 sig_type=std_logic lab=SN}
C {lab_pin.sym} 20 230 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=Minv_p
W="tcleval($fm::sense(inv_p_w))"
L="tcleval($fm::sense(inv_l))"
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
C {lab_pin.sym} 320 230 0 1 {name=l37 sig_type=std_logic lab=MLSO_INT}
C {lab_pin.sym} 280 200 0 0 {name=l38 sig_type=std_logic lab=SN}
C {lab_pin.sym} 320 170 0 1 {name=l39 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 320 200 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=Mnand_n1
W="tcleval($fm::sense(nand_n_w))"
L="0.15"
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
C {lab_pin.sym} 620 170 0 1 {name=l41 sig_type=std_logic lab=NAND}
C {lab_pin.sym} 580 200 0 0 {name=l42 sig_type=std_logic lab=MLSO_INT}
C {lab_pin.sym} 620 230 0 1 {name=l43 sig_type=std_logic lab=NX}
C {lab_pin.sym} 620 200 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=Mnand_n2
W="tcleval($fm::sense(nand_n_w))"
L="0.15"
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
C {lab_pin.sym} 920 170 0 1 {name=l45 sig_type=std_logic lab=NX}
C {lab_pin.sym} 880 200 0 0 {name=l46 sig_type=std_logic lab=PG_EN}
C {lab_pin.sym} 920 230 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 200 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=Mnand_p1
W="tcleval($fm::sense(nand_p_w))"
L="0.15"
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
C {lab_pin.sym} 20 430 0 1 {name=l49 sig_type=std_logic lab=NAND}
C {lab_pin.sym} -20 400 0 0 {name=l50 sig_type=std_logic lab=MLSO_INT}
C {lab_pin.sym} 20 370 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 400 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=Mnand_p2
W="tcleval($fm::sense(nand_p_w))"
L="0.15"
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
C {lab_pin.sym} 320 430 0 1 {name=l53 sig_type=std_logic lab=NAND}
C {lab_pin.sym} 280 400 0 0 {name=l54 sig_type=std_logic lab=PG_EN}
C {lab_pin.sym} 320 370 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 400 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=Mout_n
W="tcleval($fm::sense(out_n_w))"
L="0.15"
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
C {lab_pin.sym} 620 370 0 1 {name=l57 sig_type=std_logic lab=MLSO}
C {lab_pin.sym} 580 400 0 0 {name=l58 sig_type=std_logic lab=NAND}
C {lab_pin.sym} 620 430 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 400 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 400 0 0 {name=Mout_p
W="tcleval($fm::sense(out_p_w))"
L="0.15"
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
C {lab_pin.sym} 920 430 0 1 {name=l61 sig_type=std_logic lab=MLSO}
C {lab_pin.sym} 880 400 0 0 {name=l62 sig_type=std_logic lab=NAND}
C {lab_pin.sym} 920 370 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 400 0 1 {name=l64 sig_type=std_logic lab=VDD}
