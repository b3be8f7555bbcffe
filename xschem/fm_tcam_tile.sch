v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 1 {name=p1 lab=WL0}
C {iopin.sym} -200 -380 0 1 {name=p2 lab=WL1}
C {iopin.sym} -200 -360 0 1 {name=p3 lab=ML0}
C {iopin.sym} -200 -340 0 1 {name=p4 lab=ML1}
C {iopin.sym} -200 -320 0 1 {name=p5 lab=BL1_0}
C {iopin.sym} -200 -300 0 1 {name=p6 lab=SL1_0}
C {iopin.sym} -200 -280 0 1 {name=p7 lab=BL1B_0}
C {iopin.sym} -200 -260 0 1 {name=p8 lab=BL2B_0}
C {iopin.sym} -200 -240 0 1 {name=p9 lab=SL2_0}
C {iopin.sym} -200 -220 0 1 {name=p10 lab=BL2_0}
C {iopin.sym} -200 -200 0 1 {name=p11 lab=BL1_1}
C {iopin.sym} -200 -180 0 1 {name=p12 lab=SL1_1}
C {iopin.sym} -200 -160 0 1 {name=p13 lab=BL1B_1}
C {iopin.sym} -200 -140 0 1 {name=p14 lab=BL2B_1}
C {iopin.sym} -200 -120 0 1 {name=p15 lab=SL2_1}
C {iopin.sym} -200 -100 0 1 {name=p16 lab=BL2_1}
C {iopin.sym} -200 -80 0 1 {name=p17 lab=VDD}
C {iopin.sym} -200 -60 0 1 {name=p18 lab=VSS}
C {fm_tcam_cell.sym} 0 0 0 0 {name=xr0c0}
C {lab_pin.sym} -130 -50 0 0 {name=l1 sig_type=std_logic lab=WL0}
C {lab_pin.sym} -130 -30 0 0 {name=l2 sig_type=std_logic lab=ML0}
C {lab_pin.sym} -130 -10 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -130 10 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -130 30 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -130 50 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 130 -50 0 1 {name=l7 sig_type=std_logic lab=BL1_0}
C {lab_pin.sym} 130 -30 0 1 {name=l8 sig_type=std_logic lab=SL1_0}
C {lab_pin.sym} 130 -10 0 1 {name=l9 sig_type=std_logic lab=BL1B_0}
C {lab_pin.sym} 130 10 0 1 {name=l10 sig_type=std_logic lab=BL2B_0}
C {lab_pin.sym} 130 30 0 1 {name=l11 sig_type=std_logic lab=SL2_0}
C {lab_pin.sym} 130 50 0 1 {name=l12 sig_type=std_logic lab=BL2_0}
C {fm_tcam_cell.sym} 500 0 0 0 {name=xr0c1}
C {lab_pin.sym} 370 -50 0 0 {name=l13 sig_type=std_logic lab=WL0}
C {lab_pin.sym} 370 -30 0 0 {name=l14 sig_type=std_logic lab=ML0}
C {lab_pin.sym} 370 -10 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 370 10 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 370 30 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 370 50 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 630 -50 0 1 {name=l19 sig_type=std_logic lab=BL1_1}
C {lab_pin.sym} 630 -30 0 1 {name=l20 sig_type=std_logic lab=SL1_1}
C {lab_pin.sym} 630 -10 0 1 {name=l21 sig_type=std_logic lab=BL1B_1}
C {lab_pin.sym} 630 10 0 1 {name=l22 sig_type=std_logic lab=BL2B_1}
C {lab_pin.sym} 630 30 0 1 {name=l23 sig_type=std_logic lab=SL2_1}
C {lab_pin.sym} 630 50 0 1 {name=l24 sig_type=std_logic lab=BL2_1}
C {fm_tcam_cell.sym} 0 400 0 0 {name=xr1c0}
C {lab_pin.sym} -130 350 0 0 {name=l25 sig_type=std_logic lab=WL1}
C {lab_pin.sym} -130 370 0 0 {name=l26 sig_type=std_logic lab=ML1}
C {lab_pin.sym} -130 390 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -130 410 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -130 430 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -130 450 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 130 350 0 1 {name=l31 sig_type=std_logic lab=BL1_0}
C {lab_pin.sym} 130 370 0 1 {name=l32 sig_type=std_logic lab=SL1_0}
C {lab_pin.sym} 130 390 0 1 {name=l33 sig_type=std_logic lab=BL1B_0}
C {lab_pin.sym} 130 410 0 1 {name=l34 sig_type=std_logic lab=BL2B_0}
C {lab_pin.sym} 130 430 0 1 {name=l35 sig_type=std_logic lab=SL2_0}
C {lab_pin.sym} 130 450 0 1 {name=l36 sig_type=std_logic lab=BL2_0}
C {fm_tcam_cell.sym} 500 400 0 0 {name=xr1c1}
C {lab_pin.sym} 370 350 0 0 {name=l37 sig_type=std_logic lab=WL1}
C {lab_pin.sym} 370 370 0 0 {name=l38 sig_type=std_logic lab=ML1}
C {lab_pin.sym} 370 390 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 370 410 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 370 430 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 370 450 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 630 350 0 1 {name=l43 sig_type=std_logic lab=BL1_1}
C {lab_pin.sym} 630 370 0 1 {name=l44 sig_type=std_logic lab=SL1_1}
C {lab_pin.sym} 630 390 0 1 {name=l45 sig_type=std_logic lab=BL1B_1}
C {lab_pin.sym} 630 410 0 1 {name=l46 sig_type=std_logic lab=BL2B_1}
C {lab_pin.sym} 630 430 0 1 {name=l47 sig_type=std_logic lab=SL2_1}
C {lab_pin.sym} 630 450 0 1 {name=l48 sig_type=std_logic lab=BL2_1}
