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
C {iopin.sym} -200 -300 0 1 {name=p6 lab=VDD}
C {iopin.sym} -200 -280 0 1 {name=p7 lab=VSS}
C {fm_compare_stack.sym} 0 0 0 0 {name=xstack}
C {lab_pin.sym} 130 -30 0 1 {name=l1 sig_type=std_logic lab=ML}
C {lab_pin.sym} -130 -30 0 0 {name=l2 sig_type=std_logic lab=SL1}
C {lab_pin.sym} -130 -10 0 0 {name=l3 sig_type=std_logic lab=SL2}
C {lab_pin.sym} -130 10 0 0 {name=l4 sig_type=std_logic lab=D1}
C {lab_pin.sym} -130 30 0 0 {name=l5 sig_type=std_logic lab=D2}
C {lab_pin.sym} 130 -10 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 130 10 0 1 {name=l7 sig_type=std_logic lab=VSS}
