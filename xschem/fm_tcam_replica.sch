v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -380 0 1 {name=p1 lab=ML}
C {iopin.sym} -200 -360 0 1 {name=p2 lab=BL1}
C {iopin.sym} -200 -340 0 1 {name=p3 lab=SL1}
C {iopin.sym} -200 -320 0 1 {name=p4 lab=BL1B}
C {iopin.sym} -200 -300 0 1 {name=p5 lab=BL2B}
C {iopin.sym} -200 -280 0 1 {name=p6 lab=SL2}
C {iopin.sym} -200 -260 0 1 {name=p7 lab=BL2}
C {iopin.sym} -200 -240 0 1 {name=p8 lab=VDD}
C {iopin.sym} -200 -220 0 1 {name=p9 lab=VSS}
C {iopin.sym} -200 -200 0 1 {name=p10 lab=VPB}
C {iopin.sym} -200 -180 0 1 {name=p11 lab=VNB}
C {fm_storage_half.sym} 0 0 0 0 {name=xhalf1}
C {lab_pin.sym} -130 -50 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -130 -30 0 0 {name=l2 sig_type=std_logic lab=BL1}
C {lab_pin.sym} -130 -10 0 0 {name=l3 sig_type=std_logic lab=BL1B}
C {lab_pin.sym} 130 -50 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 130 -30 0 1 {name=l5 sig_type=std_logic lab=D1B}
C {lab_pin.sym} 130 -10 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 130 10 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 130 30 0 1 {name=l8 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 130 50 0 1 {name=l9 sig_type=std_logic lab=VNB}
C {fm_storage_half.sym} 500 0 0 0 {name=xhalf2}
C {lab_pin.sym} 370 -50 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 370 -30 0 0 {name=l11 sig_type=std_logic lab=BL2}
C {lab_pin.sym} 370 -10 0 0 {name=l12 sig_type=std_logic lab=BL2B}
C {lab_pin.sym} 630 -50 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 630 -30 0 1 {name=l14 sig_type=std_logic lab=D2B}
C {lab_pin.sym} 630 -10 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 630 10 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 630 30 0 1 {name=l17 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 630 50 0 1 {name=l18 sig_type=std_logic lab=VNB}
C {fm_compare_stack.sym} 250 300 0 0 {name=xstack}
C {lab_pin.sym} 380 270 0 1 {name=l19 sig_type=std_logic lab=ML}
C {lab_pin.sym} 120 270 0 0 {name=l20 sig_type=std_logic lab=SL1}
C {lab_pin.sym} 120 290 0 0 {name=l21 sig_type=std_logic lab=SL2}
C {lab_pin.sym} 120 310 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 330 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 290 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 310 0 1 {name=l25 sig_type=std_logic lab=VNB}
