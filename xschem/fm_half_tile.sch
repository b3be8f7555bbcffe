v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 1 {name=p1 lab=WL}
C {iopin.sym} -200 -380 0 1 {name=p2 lab=BL}
C {iopin.sym} -200 -360 0 1 {name=p3 lab=BLB}
C {iopin.sym} -200 -340 0 1 {name=p4 lab=VDD}
C {iopin.sym} -200 -320 0 1 {name=p5 lab=VSS}
C {fm_storage_half.sym} 0 0 0 0 {name=xhalf}
C {lab_pin.sym} -130 -50 0 0 {name=l1 sig_type=std_logic lab=WL}
C {lab_pin.sym} -130 -30 0 0 {name=l2 sig_type=std_logic lab=BL}
C {lab_pin.sym} -130 -10 0 0 {name=l3 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 130 -50 0 1 {name=l4 sig_type=std_logic lab=D}
C {lab_pin.sym} 130 -30 0 1 {name=l5 sig_type=std_logic lab=DB}
C {lab_pin.sym} 130 -10 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 130 10 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 130 30 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 130 50 0 1 {name=l9 sig_type=std_logic lab=VSS}
