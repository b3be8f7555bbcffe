v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1000 -1180 0 1 {name=p1 lab=ML}
C {iopin.sym} -1000 -1160 0 1 {name=p2 lab=MLRST}
C {iopin.sym} -1000 -1140 0 1 {name=p3 lab=MLRST_B}
C {iopin.sym} -1000 -1120 0 1 {name=p4 lab=EN_B}
C {iopin.sym} -1000 -1100 0 1 {name=p5 lab=VBP}
C {iopin.sym} -1000 -1080 0 1 {name=p6 lab=PG_EN}
C {iopin.sym} -1000 -1060 0 1 {name=p7 lab=DMLSO}
C {iopin.sym} -1000 -1040 0 1 {name=p8 lab=BL1_0}
C {iopin.sym} -1000 -1020 0 1 {name=p9 lab=SL1_0}
C {iopin.sym} -1000 -1000 0 1 {name=p10 lab=BL1B_0}
C {iopin.sym} -1000 -980 0 1 {name=p11 lab=BL2B_0}
C {iopin.sym} -1000 -960 0 1 {name=p12 lab=SL2_0}
C {iopin.sym} -1000 -940 0 1 {name=p13 lab=BL2_0}
C {iopin.sym} -1000 -920 0 1 {name=p14 lab=BL1_1}
C {iopin.sym} -1000 -900 0 1 {name=p15 lab=SL1_1}
C {iopin.sym} -1000 -880 0 1 {name=p16 lab=BL1B_1}
C {iopin.sym} -1000 -860 0 1 {name=p17 lab=BL2B_1}
C {iopin.sym} -1000 -840 0 1 {name=p18 lab=SL2_1}
C {iopin.sym} -1000 -820 0 1 {name=p19 lab=BL2_1}
C {iopin.sym} -1000 -800 0 1 {name=p20 lab=BL1_2}
C {iopin.sym} -1000 -780 0 1 {name=p21 lab=SL1_2}
C {iopin.sym} -1000 -760 0 1 {name=p22 lab=BL1B_2}
C {iopin.sym} -1000 -740 0 1 {name=p23 lab=BL2B_2}
C {iopin.sym} -1000 -720 0 1 {name=p24 lab=SL2_2}
C {iopin.sym} -1000 -700 0 1 {name=p25 lab=BL2_2}
C {iopin.sym} -1000 -680 0 1 {name=p26 lab=BL1_3}
C {iopin.sym} -1000 -660 0 1 {name=p27 lab=SL1_3}
C {iopin.sym} -1000 -640 0 1 {name=p28 lab=BL1B_3}
C {iopin.sym} -1000 -620 0 1 {name=p29 lab=BL2B_3}
C {iopin.sym} -1000 -600 0 1 {name=p30 lab=SL2_3}
C {iopin.sym} -1000 -580 0 1 {name=p31 lab=BL2_3}
C {iopin.sym} -1000 -560 0 1 {name=p32 lab=BL1_4}
C {iopin.sym} -1000 -540 0 1 {name=p33 lab=SL1_4}
C {iopin.sym} -1000 -520 0 1 {name=p34 lab=BL1B_4}
C {iopin.sym} -1000 -500 0 1 {name=p35 lab=BL2B_4}
C {iopin.sym} -1000 -480 0 1 {name=p36 lab=SL2_4}
C {iopin.sym} -1000 -460 0 1 {name=p37 lab=BL2_4}
C {iopin.sym} -1000 -440 0 1 {name=p38 lab=BL1_5}
C {iopin.sym} -1000 -420 0 1 {name=p39 lab=SL1_5}
C {iopin.sym} -1000 -400 0 1 {name=p40 lab=BL1B_5}
C {iopin.sym} -1000 -380 0 1 {name=p41 lab=BL2B_5}
C {iopin.sym} -1000 -360 0 1 {name=p42 lab=SL2_5}
C {iopin.sym} -1000 -340 0 1 {name=p43 lab=BL2_5}
C {iopin.sym} -1000 -320 0 1 {name=p44 lab=BL1_6}
C {iopin.sym} -1000 -300 0 1 {name=p45 lab=SL1_6}
C {iopin.sym} -1000 -280 0 1 {name=p46 lab=BL1B_6}
C {iopin.sym} -1000 -260 0 1 {name=p47 lab=BL2B_6}
C {iopin.sym} -1000 -240 0 1 {name=p48 lab=SL2_6}
C {iopin.sym} -1000 -220 0 1 {name=p49 lab=BL2_6}
C {iopin.sym} -1000 -200 0 1 {name=p50 lab=BL1_7}
C {iopin.sym} -1000 -180 0 1 {name=p51 lab=SL1_7}
C {iopin.sym} -1000 -160 0 1 {name=p52 lab=BL1B_7}
C {iopin.sym} -1000 -140 0 1 {name=p53 lab=BL2B_7}
C {iopin.sym} -1000 -120 0 1 {name=p54 lab=SL2_7}
C {iopin.sym} -1000 -100 0 1 {name=p55 lab=BL2_7}
C {iopin.sym} -1000 -80 0 1 {name=p56 lab=BL1_8}
C {iopin.sym} -1000 -60 0 1 {name=p57 lab=SL1_8}
C {iopin.sym} -1000 -40 0 1 {name=p58 lab=BL1B_8}
C {iopin.sym} -1000 -20 0 1 {name=p59 lab=BL2B_8}
C {iopin.sym} -1000 0 0 1 {name=p60 lab=SL2_8}
C {iopin.sym} -1000 20 0 1 {name=p61 lab=BL2_8}
C {iopin.sym} -1000 40 0 1 {name=p62 lab=BL1_9}
C {iopin.sym} -1000 60 0 1 {name=p63 lab=SL1_9}
C {iopin.sym} -1000 80 0 1 {name=p64 lab=BL1B_9}
C {iopin.sym} -1000 100 0 1 {name=p65 lab=BL2B_9}
C {iopin.sym} -1000 120 0 1 {name=p66 lab=SL2_9}
C {iopin.sym} -1000 140 0 1 {name=p67 lab=BL2_9}
C {iopin.sym} -1000 160 0 1 {name=p68 lab=BL1_10}
C {iopin.sym} -1000 180 0 1 {name=p69 lab=SL1_10}
C {iopin.sym} -1000 200 0 1 {name=p70 lab=BL1B_10}
C {iopin.sym} -1000 220 0 1 {name=p71 lab=BL2B_10}
C {iopin.sym} -1000 240 0 1 {name=p72 lab=SL2_10}
C {iopin.sym} -1000 260 0 1 {name=p73 lab=BL2_10}
C {iopin.sym} -1000 280 0 1 {name=p74 lab=BL1_11}
C {iopin.sym} -1000 300 0 1 {name=p75 lab=SL1_11}
C {iopin.sym} -1000 320 0 1 {name=p76 lab=BL1B_11}
C {iopin.sym} -1000 340 0 1 {name=p77 lab=BL2B_11}
C {iopin.sym} -1000 360 0 1 {name=p78 lab=SL2_11}
C {iopin.sym} -1000 380 0 1 {name=p79 lab=BL2_11}
C {iopin.sym} -1000 400 0 1 {name=p80 lab=BL1_12}
C {iopin.sym} -1000 420 0 1 {name=p81 lab=SL1_12}
C {iopin.sym} -1000 440 0 1 {name=p82 lab=BL1B_12}
C {iopin.sym} -1000 460 0 1 {name=p83 lab=BL2B_12}
C {iopin.sym} -1000 480 0 1 {name=p84 lab=SL2_12}
C {iopin.sym} -1000 500 0 1 {name=p85 lab=BL2_12}
C {iopin.sym} -1000 520 0 1 {name=p86 lab=BL1_13}
C {iopin.sym} -1000 540 0 1 {name=p87 lab=SL1_13}
C {iopin.sym} -1000 560 0 1 {name=p88 lab=BL1B_13}
C {iopin.sym} -1000 580 0 1 {name=p89 lab=BL2B_13}
C {iopin.sym} -1000 600 0 1 {name=p90 lab=SL2_13}
C {iopin.sym} -1000 620 0 1 {name=p91 lab=BL2_13}
C {iopin.sym} -1000 640 0 1 {name=p92 lab=BL1_14}
C {iopin.sym} -1000 660 0 1 {name=p93 lab=SL1_14}
C {iopin.sym} -1000 680 0 1 {name=p94 lab=BL1B_14}
C {iopin.sym} -1000 700 0 1 {name=p95 lab=BL2B_14}
C {iopin.sym} -1000 720 0 1 {name=p96 lab=SL2_14}
C {iopin.sym} -1000 740 0 1 {name=p97 lab=BL2_14}
C {iopin.sym} -1000 760 0 1 {name=p98 lab=BL1_15}
C {iopin.sym} -1000 780 0 1 {name=p99 lab=SL1_15}
C {iopin.sym} -1000 800 0 1 {name=p100 lab=BL1B_15}
C {iopin.sym} -1000 820 0 1 {name=p101 lab=BL2B_15}
C {iopin.sym} -1000 840 0 1 {name=p102 lab=SL2_15}
C {iopin.sym} -1000 860 0 1 {name=p103 lab=BL2_15}
C {iopin.sym} -1000 880 0 1 {name=p104 lab=VDDP}
C {iopin.sym} -1000 900 0 1 {name=p105 lab=VDD}
C {iopin.sym} -1000 920 0 1 {name=p106 lab=VSS}
C {iopin.sym} -1000 940 0 1 {name=p107 lab=DSN}
C {fm_replica_sense.sym} -500 0 0 0 {name=xsense}
C {lab_pin.sym} -370 -70 0 1 {name=l1 sig_type=std_logic lab=ML}
C {lab_pin.sym} -630 -70 0 0 {name=l2 sig_type=std_logic lab=MLRST}
C {lab_pin.sym} -630 -50 0 0 {name=l3 sig_type=std_logic lab=MLRST_B}
C {lab_pin.sym} -630 -30 0 0 {name=l4 sig_type=std_logic lab=EN_B}
C {lab_pin.sym} -630 -10 0 0 {name=l5 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -630 10 0 0 {name=l6 sig_type=std_logic lab=PG_EN}
C {lab_pin.sym} -370 -50 0 1 {name=l7 sig_type=std_logic lab=DMLSO}
C {lab_pin.sym} -370 -30 0 1 {name=l7b sig_type=std_logic lab=DSN}
C {lab_pin.sym} -630 30 0 0 {name=l8 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} -630 50 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -630 70 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {fm_tcam_replica.sym} 0 0 0 0 {name=xb0}
C {lab_pin.sym} -130 -30 0 0 {name=l12 sig_type=std_logic lab=ML}
C {lab_pin.sym} -130 -10 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -130 10 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -130 30 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -130 50 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 130 -50 0 1 {name=l17 sig_type=std_logic lab=BL1_0}
C {lab_pin.sym} 130 -30 0 1 {name=l18 sig_type=std_logic lab=SL1_0}
C {lab_pin.sym} 130 -10 0 1 {name=l19 sig_type=std_logic lab=BL1B_0}
C {lab_pin.sym} 130 10 0 1 {name=l20 sig_type=std_logic lab=BL2B_0}
C {lab_pin.sym} 130 30 0 1 {name=l21 sig_type=std_logic lab=SL2_0}
C {lab_pin.sym} 130 50 0 1 {name=l22 sig_type=std_logic lab=BL2_0}
C {fm_tcam_replica.sym} 500 0 0 0 {name=xb1}
C {lab_pin.sym} 370 -30 0 0 {name=l24 sig_type=std_logic lab=ML}
C {lab_pin.sym} 370 -10 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 370 10 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 370 30 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 370 50 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 630 -50 0 1 {name=l29 sig_type=std_logic lab=BL1_1}
C {lab_pin.sym} 630 -30 0 1 {name=l30 sig_type=std_logic lab=SL1_1}
C {lab_pin.sym} 630 -10 0 1 {name=l31 sig_type=std_logic lab=BL1B_1}
C {lab_pin.sym} 630 10 0 1 {name=l32 sig_type=std_logic lab=BL2B_1}
C {lab_pin.sym} 630 30 0 1 {name=l33 sig_type=std_logic lab=SL2_1}
C {lab_pin.sym} 630 50 0 1 {name=l34 sig_type=std_logic lab=BL2_1}
C {fm_tcam_replica.sym} 1000 0 0 0 {name=xb2}
C {lab_pin.sym} 870 -30 0 0 {name=l36 sig_type=std_logic lab=ML}
C {lab_pin.sym} 870 -10 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 870 10 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 870 30 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 870 50 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1130 -50 0 1 {name=l41 sig_type=std_logic lab=BL1_2}
C {lab_pin.sym} 1130 -30 0 1 {name=l42 sig_type=std_logic lab=SL1_2}
C {lab_pin.sym} 1130 -10 0 1 {name=l43 sig_type=std_logic lab=BL1B_2}
C {lab_pin.sym} 1130 10 0 1 {name=l44 sig_type=std_logic lab=BL2B_2}
C {lab_pin.sym} 1130 30 0 1 {name=l45 sig_type=std_logic lab=SL2_2}
C {lab_pin.sym} 1130 50 0 1 {name=l46 sig_type=std_logic lab=BL2_2}
C {fm_tcam_replica.sym} 1500 0 0 0 {name=xb3}
C {lab_pin.sym} 1370 -30 0 0 {name=l48 sig_type=std_logic lab=ML}
C {lab_pin.sym} 1370 -10 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1370 10 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1370 30 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1370 50 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1630 -50 0 1 {name=l53 sig_type=std_logic lab=BL1_3}
C {lab_pin.sym} 1630 -30 0 1 {name=l54 sig_type=std_logic lab=SL1_3}
C {lab_pin.sym} 1630 -10 0 1 {name=l55 sig_type=std_logic lab=BL1B_3}
C {lab_pin.sym} 1630 10 0 1 {name=l56 sig_type=std_logic lab=BL2B_3}
C {lab_pin.sym} 1630 30 0 1 {name=l57 sig_type=std_logic lab=SL2_3}
C {lab_pin.sym} 1630 50 0 1 {name=l58 sig_type=std_logic lab=BL2_3}
C {fm_tcam_replica.sym} 2000 0 0 0 {name=xb4}
C {lab_pin.sym} 1870 -30 0 0 {name=l60 sig_type=std_logic lab=ML}
C {lab_pin.sym} 1870 -10 0 0 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1870 10 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1870 30 0 0 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1870 50 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2130 -50 0 1 {name=l65 sig_type=std_logic lab=BL1_4}
C {lab_pin.sym} 2130 -30 0 1 {name=l66 sig_type=std_logic lab=SL1_4}
C {lab_pin.sym} 2130 -10 0 1 {name=l67 sig_type=std_logic lab=BL1B_4}
C {lab_pin.sym} 2130 10 0 1 {name=l68 sig_type=std_logic lab=BL2B_4}
C {lab_pin.sym} 2130 30 0 1 {name=l69 sig_type=std_logic lab=SL2_4}
C {lab_pin.sym} 2130 50 0 1 {name=l70 sig_type=std_logic lab=BL2_4}
C {fm_tcam_replica.sym} 2500 0 0 0 {name=xb5}
C {lab_pin.sym} 2370 -30 0 0 {name=l72 sig_type=std_logic lab=ML}
C {lab_pin.sym} 2370 -10 0 0 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2370 10 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2370 30 0 0 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2370 50 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2630 -50 0 1 {name=l77 sig_type=std_logic lab=BL1_5}
C {lab_pin.sym} 2630 -30 0 1 {name=l78 sig_type=std_logic lab=SL1_5}
C {lab_pin.sym} 2630 -10 0 1 {name=l79 sig_type=std_logic lab=BL1B_5}
C {lab_pin.sym} 2630 10 0 1 {name=l80 sig_type=std_logic lab=BL2B_5}
C {lab_pin.sym} 2630 30 0 1 {name=l81 sig_type=std_logic lab=SL2_5}
C {lab_pin.sym} 2630 50 0 1 {name=l82 sig_type=std_logic lab=BL2_5}
C {fm_tcam_replica.sym} 3000 0 0 0 {name=xb6}
C {lab_pin.sym} 2870 -30 0 0 {name=l84 sig_type=std_logic lab=ML}
C {lab_pin.sym} 2870 -10 0 0 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2870 10 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2870 30 0 0 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2870 50 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3130 -50 0 1 {name=l89 sig_type=std_logic lab=BL1_6}
C {lab_pin.sym} 3130 -30 0 1 {name=l90 sig_type=std_logic lab=SL1_6}
C {lab_pin.sym} 3130 -10 0 1 {name=l91 sig_type=std_logic lab=BL1B_6}
C {lab_pin.sym} 3130 10 0 1 {name=l92 sig_type=std_logic lab=BL2B_6}
C {lab_pin.sym} 3130 30 0 1 {name=l93 sig_type=std_logic lab=SL2_6}
C {lab_pin.sym} 3130 50 0 1 {name=l94 sig_type=std_logic lab=BL2_6}
C {fm_tcam_replica.sym} 3500 0 0 0 {name=xb7}
C {lab_pin.sym} 3370 -30 0 0 {name=l96 sig_type=std_logic lab=ML}
C {lab_pin.sym} 3370 -10 0 0 {name=l97 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3370 10 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3370 30 0 0 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3370 50 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3630 -50 0 1 {name=l101 sig_type=std_logic lab=BL1_7}
C {lab_pin.sym} 3630 -30 0 1 {name=l102 sig_type=std_logic lab=SL1_7}
C {lab_pin.sym} 3630 -10 0 1 {name=l103 sig_type=std_logic lab=BL1B_7}
C {lab_pin.sym} 3630 10 0 1 {name=l104 sig_type=std_logic lab=BL2B_7}
C {lab_pin.sym} 3630 30 0 1 {name=l105 sig_type=std_logic lab=SL2_7}
C {lab_pin.sym} 3630 50 0 1 {name=l106 sig_type=std_logic lab=BL2_7}
C {fm_tcam_replica.sym} 4000 0 0 0 {name=xb8}
C {lab_pin.sym} 3870 -30 0 0 {name=l108 sig_type=std_logic lab=ML}
C {lab_pin.sym} 3870 -10 0 0 {name=l109 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3870 10 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3870 30 0 0 {name=l111 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3870 50 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4130 -50 0 1 {name=l113 sig_type=std_logic lab=BL1_8}
C {lab_pin.sym} 4130 -30 0 1 {name=l114 sig_type=std_logic lab=SL1_8}
C {lab_pin.sym} 4130 -10 0 1 {name=l115 sig_type=std_logic lab=BL1B_8}
C {lab_pin.sym} 4130 10 0 1 {name=l116 sig_type=std_logic lab=BL2B_8}
C {lab_pin.sym} 4130 30 0 1 {name=l117 sig_type=std_logic lab=SL2_8}
C {lab_pin.sym} 4130 50 0 1 {name=l118 sig_type=std_logic lab=BL2_8}
C {fm_tcam_replica.sym} 4500 0 0 0 {name=xb9}
C {lab_pin.sym} 4370 -30 0 0 {name=l120 sig_type=std_logic lab=ML}
C {lab_pin.sym} 4370 -10 0 0 {name=l121 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4370 10 0 0 {name=l122 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4370 30 0 0 {name=l123 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4370 50 0 0 {name=l124 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4630 -50 0 1 {name=l125 sig_type=std_logic lab=BL1_9}
C {lab_pin.sym} 4630 -30 0 1 {name=l126 sig_type=std_logic lab=SL1_9}
C {lab_pin.sym} 4630 -10 0 1 {name=l127 sig_type=std_logic lab=BL1B_9}
C {lab_pin.sym} 4630 10 0 1 {name=l128 sig_type=std_logic lab=BL2B_9}
C {lab_pin.sym} 4630 30 0 1 {name=l129 sig_type=std_logic lab=SL2_9}
C {lab_pin.sym} 4630 50 0 1 {name=l130 sig_type=std_logic lab=BL2_9}
C {fm_tcam_replica.sym} 5000 0 0 0 {name=xb10}
C {lab_pin.sym} 4870 -30 0 0 {name=l132 sig_type=std_logic lab=ML}
C {lab_pin.sym} 4870 -10 0 0 {name=l133 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4870 10 0 0 {name=l134 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4870 30 0 0 {name=l135 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4870 50 0 0 {name=l136 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5130 -50 0 1 {name=l137 sig_type=std_logic lab=BL1_10}
C {lab_pin.sym} 5130 -30 0 1 {name=l138 sig_type=std_logic lab=SL1_10}
C {lab_pin.sym} 5130 -10 0 1 {name=l139 sig_type=std_logic lab=BL1B_10}
C {lab_pin.sym} 5130 10 0 1 {name=l140 sig_type=std_logic lab=BL2B_10}
C {lab_pin.sym} 5130 30 0 1 {name=l141 sig_type=std_logic lab=SL2_10}
C {lab_pin.sym} 5130 50 0 1 {name=l142 sig_type=std_logic lab=BL2_10}
C {fm_tcam_replica.sym} 5500 0 0 0 {name=xb11}
C {lab_pin.sym} 5370 -30 0 0 {name=l144 sig_type=std_logic lab=ML}
C {lab_pin.sym} 5370 -10 0 0 {name=l145 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5370 10 0 0 {name=l146 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5370 30 0 0 {name=l147 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5370 50 0 0 {name=l148 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5630 -50 0 1 {name=l149 sig_type=std_logic lab=BL1_11}
C {lab_pin.sym} 5630 -30 0 1 {name=l150 sig_type=std_logic lab=SL1_11}
C {lab_pin.sym} 5630 -10 0 1 {name=l151 sig_type=std_logic lab=BL1B_11}
C {lab_pin.sym} 5630 10 0 1 {name=l152 sig_type=std_logic lab=BL2B_11}
C {lab_pin.sym} 5630 30 0 1 {name=l153 sig_type=std_logic lab=SL2_11}
C {lab_pin.sym} 5630 50 0 1 {name=l154 sig_type=std_logic lab=BL2_11}
C {fm_tcam_replica.sym} 6000 0 0 0 {name=xb12}
C {lab_pin.sym} 5870 -30 0 0 {name=l156 sig_type=std_logic lab=ML}
C {lab_pin.sym} 5870 -10 0 0 {name=l157 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5870 10 0 0 {name=l158 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5870 30 0 0 {name=l159 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5870 50 0 0 {name=l160 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6130 -50 0 1 {name=l161 sig_type=std_logic lab=BL1_12}
C {lab_pin.sym} 6130 -30 0 1 {name=l162 sig_type=std_logic lab=SL1_12}
C {lab_pin.sym} 6130 -10 0 1 {name=l163 sig_type=std_logic lab=BL1B_12}
C {lab_pin.sym} 6130 10 0 1 {name=l164 sig_type=std_logic lab=BL2B_12}
C {lab_pin.sym} 6130 30 0 1 {name=l165 sig_type=std_logic lab=SL2_12}
C {lab_pin.sym} 6130 50 0 1 {name=l166 sig_type=std_logic lab=BL2_12}
C {fm_tcam_replica.sym} 6500 0 0 0 {name=xb13}
C {lab_pin.sym} 6370 -30 0 0 {name=l168 sig_type=std_logic lab=ML}
C {lab_pin.sym} 6370 -10 0 0 {name=l169 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6370 10 0 0 {name=l170 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6370 30 0 0 {name=l171 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6370 50 0 0 {name=l172 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6630 -50 0 1 {name=l173 sig_type=std_logic lab=BL1_13}
C {lab_pin.sym} 6630 -30 0 1 {name=l174 sig_type=std_logic lab=SL1_13}
C {lab_pin.sym} 6630 -10 0 1 {name=l175 sig_type=std_logic lab=BL1B_13}
C {lab_pin.sym} 6630 10 0 1 {name=l176 sig_type=std_logic lab=BL2B_13}
C {lab_pin.sym} 6630 30 0 1 {name=l177 sig_type=std_logic lab=SL2_13}
C {lab_pin.sym} 6630 50 0 1 {name=l178 sig_type=std_logic lab=BL2_13}
C {fm_tcam_replica.sym} 7000 0 0 0 {name=xb14}
C {lab_pin.sym} 6870 -30 0 0 {name=l180 sig_type=std_logic lab=ML}
C {lab_pin.sym} 6870 -10 0 0 {name=l181 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6870 10 0 0 {name=l182 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6870 30 0 0 {name=l183 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6870 50 0 0 {name=l184 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7130 -50 0 1 {name=l185 sig_type=std_logic lab=BL1_14}
C {lab_pin.sym} 7130 -30 0 1 {name=l186 sig_type=std_logic lab=SL1_14}
C {lab_pin.sym} 7130 -10 0 1 {name=l187 sig_type=std_logic lab=BL1B_14}
C {lab_pin.sym} 7130 10 0 1 {name=l188 sig_type=std_logic lab=BL2B_14}
C {lab_pin.sym} 7130 30 0 1 {name=l189 sig_type=std_logic lab=SL2_14}
C {lab_pin.sym} 7130 50 0 1 {name=l190 sig_type=std_logic lab=BL2_14}
C {fm_tcam_replica.sym} 7500 0 0 0 {name=xb15}
C {lab_pin.sym} 7370 -30 0 0 {name=l192 sig_type=std_logic lab=ML}
C {lab_pin.sym} 7370 -10 0 0 {name=l193 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 7370 10 0 0 {name=l194 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7370 30 0 0 {name=l195 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 7370 50 0 0 {name=l196 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7630 -50 0 1 {name=l197 sig_type=std_logic lab=BL1_15}
C {lab_pin.sym} 7630 -30 0 1 {name=l198 sig_type=std_logic lab=SL1_15}
C {lab_pin.sym} 7630 -10 0 1 {name=l199 sig_type=std_logic lab=BL1B_15}
C {lab_pin.sym} 7630 10 0 1 {name=l200 sig_type=std_logic lab=BL2B_15}
C {lab_pin.sym} 7630 30 0 1 {name=l201 sig_type=std_logic lab=SL2_15}
C {lab_pin.sym} 7630 50 0 1 {name=l202 sig_type=std_logic lab=BL2_15}
