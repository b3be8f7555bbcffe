v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 1 {name=p1 lab=ML}
C {iopin.sym} -400 -580 0 1 {name=p2 lab=MLRST}
C {iopin.sym} -400 -560 0 1 {name=p3 lab=MLRST_B}
C {iopin.sym} -400 -540 0 1 {name=p4 lab=DEN_B}
C {iopin.sym} -400 -520 0 1 {name=p5 lab=VBP}
C {iopin.sym} -400 -500 0 1 {name=p6 lab=PG_EN}
C {iopin.sym} -400 -480 0 1 {name=p7 lab=MLOFF}
C {iopin.sym} -400 -460 0 1 {name=p8 lab=MLOFF_B}
C {iopin.sym} -400 -440 0 1 {name=p9 lab=MLEN}
C {iopin.sym} -400 -420 0 1 {name=p10 lab=EN_B}
C {iopin.sym} -400 -400 0 1 {name=p11 lab=VDDP}
C {iopin.sym} -400 -380 0 1 {name=p12 lab=VDD}
C {iopin.sym} -400 -360 0 1 {name=p13 lab=VSS}
C {fm_mloff_line.sym} 0 0 0 0 {name=xline}
C {lab_pin.sym} -130 -70 0 0 {name=l1 sig_type=std_logic lab=MLRST}
C {lab_pin.sym} -130 -50 0 0 {name=l2 sig_type=std_logic lab=MLRST_B}
C {lab_pin.sym} -130 -30 0 0 {name=l3 sig_type=std_logic lab=DEN_B}
C {lab_pin.sym} -130 -10 0 0 {name=l4 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -130 10 0 0 {name=l5 sig_type=std_logic lab=PG_EN}
C {lab_pin.sym} -130 30 0 0 {name=l6 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} -130 50 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -130 70 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 130 -70 0 1 {name=l9 sig_type=std_logic lab=ML}
C {lab_pin.sym} 130 -50 0 1 {name=l10 sig_type=std_logic lab=MLOFF}
C {lab_pin.sym} 130 -30 0 1 {name=l11 sig_type=std_logic lab=MLOFF_B}
C {fm_mloff_gate.sym} 500 0 0 0 {name=xgate}
C {lab_pin.sym} 370 -70 0 0 {name=l12 sig_type=std_logic lab=MLOFF_B}
C {lab_pin.sym} 370 -50 0 0 {name=l13 sig_type=std_logic lab=MLEN}
C {lab_pin.sym} 370 -30 0 0 {name=l14 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 370 -10 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 370 10 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 630 -70 0 1 {name=l17 sig_type=std_logic lab=EN_B}
