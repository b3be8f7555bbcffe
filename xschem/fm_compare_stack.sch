v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 1 {name=p1 lab=ML}
C {iopin.sym} -200 -380 0 1 {name=p2 lab=SL1}
C {iopin.sym} -200 -360 0 1 {name=p3 lab=SL2}
C {iopin.sym} -200 -340 0 1 {name=p4 lab=D1}
C {iopin.sym} -200 -320 0 1 {name=p5 lab=D2}
C {iopin.sym} -200 -300 0 1 {name=p6 lab=VSS}
C {iopin.sym} -200 -280 0 1 {name=p7 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Msl1
W="tcleval($fm::size(stack_sl_w))"
L="tcleval($fm::size(stack_sl_l))"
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
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=ML}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=SL1}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=NA}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=Md2
W="tcleval($fm::size(stack_d_w))"
L="tcleval($fm::size(stack_d_l))"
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
C {lab_pin.sym} 20 170 0 1 {name=l5 sig_type=std_logic lab=NA}
C {lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=D2}
C {lab_pin.sym} 20 230 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l8 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=Msl2
W="tcleval($fm::size(stack_sl_w))"
L="tcleval($fm::size(stack_sl_l))"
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
C {lab_pin.sym} 320 -30 0 1 {name=l9 sig_type=std_logic lab=ML}
C {lab_pin.sym} 280 0 0 0 {name=l10 sig_type=std_logic lab=SL2}
C {lab_pin.sym} 320 30 0 1 {name=l11 sig_type=std_logic lab=NB}
C {lab_pin.sym} 320 0 0 1 {name=l12 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=Md1
W="tcleval($fm::size(stack_d_w))"
L="tcleval($fm::size(stack_d_l))"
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
C {lab_pin.sym} 320 170 0 1 {name=l13 sig_type=std_logic lab=NB}
C {lab_pin.sym} 280 200 0 0 {name=l14 sig_type=std_logic lab=D1}
C {lab_pin.sym} 320 230 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 200 0 1 {name=l16 sig_type=std_logic lab=VNB}
