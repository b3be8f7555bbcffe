v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 1 {name=p1 lab=WL}
C {iopin.sym} -200 -380 0 1 {name=p2 lab=BL}
C {iopin.sym} -200 -360 0 1 {name=p3 lab=BLB}
C {iopin.sym} -200 -340 0 1 {name=p4 lab=D}
C {iopin.sym} -200 -320 0 1 {name=p5 lab=DB}
C {iopin.sym} -200 -300 0 1 {name=p6 lab=VDD}
C {iopin.sym} -200 -280 0 1 {name=p7 lab=VSS}
C {iopin.sym} -200 -260 0 1 {name=p8 lab=VPB}
C {iopin.sym} -200 -240 0 1 {name=p9 lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=Mpu_d
W="tcleval($fm::size(latch_pu_w))"
L="tcleval($fm::size(latch_pu_l))"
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
C {lab_pin.sym} 20 -230 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -200 0 0 {name=l2 sig_type=std_logic lab=DB}
C {lab_pin.sym} 20 -170 0 1 {name=l3 sig_type=std_logic lab=D}
C {lab_pin.sym} 20 -200 0 1 {name=l4 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=Mpu_db
W="tcleval($fm::size(latch_pu_w))"
L="tcleval($fm::size(latch_pu_l))"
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
C {lab_pin.sym} 320 -230 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 -200 0 0 {name=l6 sig_type=std_logic lab=D}
C {lab_pin.sym} 320 -170 0 1 {name=l7 sig_type=std_logic lab=DB}
C {lab_pin.sym} 320 -200 0 1 {name=l8 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mpd_d
W="tcleval($fm::size(latch_pd_w))"
L="tcleval($fm::size(latch_pd_l))"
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
C {lab_pin.sym} 20 -30 0 1 {name=l9 sig_type=std_logic lab=D}
C {lab_pin.sym} -20 0 0 0 {name=l10 sig_type=std_logic lab=DB}
C {lab_pin.sym} 20 30 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l12 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=Mpd_db
W="tcleval($fm::size(latch_pd_w))"
L="tcleval($fm::size(latch_pd_l))"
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
C {lab_pin.sym} 320 -30 0 1 {name=l13 sig_type=std_logic lab=DB}
C {lab_pin.sym} 280 0 0 0 {name=l14 sig_type=std_logic lab=D}
C {lab_pin.sym} 320 30 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l16 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=Mpg_d
W="tcleval($fm::size(latch_pg_w))"
L="tcleval($fm::size(latch_pg_l))"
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
C {lab_pin.sym} 20 170 0 1 {name=l17 sig_type=std_logic lab=BL}
C {lab_pin.sym} -20 200 0 0 {name=l18 sig_type=std_logic lab=WL}
C {lab_pin.sym} 20 230 0 1 {name=l19 sig_type=std_logic lab=D}
C {lab_pin.sym} 20 200 0 1 {name=l20 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=Mpg_db
W="tcleval($fm::size(latch_pg_w))"
L="tcleval($fm::size(latch_pg_l))"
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
C {lab_pin.sym} 320 170 0 1 {name=l21 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 280 200 0 0 {name=l22 sig_type=std_logic lab=WL}
C {lab_pin.sym} 320 230 0 1 {name=l23 sig_type=std_logic lab=DB}
C {lab_pin.sym} 320 200 0 1 {name=l24 sig_type=std_logic lab=VNB}
