v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 1 {name=p1 lab=REF}
C {iopin.sym} -200 -380 0 1 {name=p2 lab=OUT}
C {iopin.sym} -200 -360 0 1 {name=p3 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Mref
W="tcleval($fm::sense(src_w))"
L="tcleval($fm::sense(src_l))"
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
C {lab_pin.sym} 20 -30 0 1 {name=l1s sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l1g sig_type=std_logic lab=REF}
C {lab_pin.sym} 20 30 0 1 {name=l1d sig_type=std_logic lab=REF}
C {lab_pin.sym} 20 0 0 1 {name=l1b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=Mout
W="tcleval($fm::sense(src_w))"
L="tcleval($fm::sense(src_l))"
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
C {lab_pin.sym} 320 -30 0 1 {name=l2s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 0 0 0 {name=l2g sig_type=std_logic lab=REF}
C {lab_pin.sym} 320 30 0 1 {name=l2d sig_type=std_logic lab=OUT}
C {lab_pin.sym} 320 0 0 1 {name=l2b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=Mdummy0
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
C {lab_pin.sym} 620 -30 0 1 {name=l3s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l3g sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 30 0 1 {name=l3d sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 0 0 1 {name=l3b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=Mdummy1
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
C {lab_pin.sym} 920 -30 0 1 {name=l4s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 0 0 0 {name=l4g sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 30 0 1 {name=l4d sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 0 0 1 {name=l4b sig_type=std_logic lab=VDD}
