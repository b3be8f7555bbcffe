v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -1560 0 1 {name=p1 lab=WL0}
C {iopin.sym} -200 -1540 0 1 {name=p2 lab=ML0}
C {iopin.sym} -200 -1520 0 1 {name=p3 lab=WL1}
C {iopin.sym} -200 -1500 0 1 {name=p4 lab=ML1}
C {iopin.sym} -200 -1480 0 1 {name=p5 lab=WL2}
C {iopin.sym} -200 -1460 0 1 {name=p6 lab=ML2}
C {iopin.sym} -200 -1440 0 1 {name=p7 lab=WL3}
C {iopin.sym} -200 -1420 0 1 {name=p8 lab=ML3}
C {iopin.sym} -200 -1400 0 1 {name=p9 lab=BL1_0}
C {iopin.sym} -200 -1380 0 1 {name=p10 lab=SL1_0}
C {iopin.sym} -200 -1360 0 1 {name=p11 lab=BL1B_0}
C {iopin.sym} -200 -1340 0 1 {name=p12 lab=BL2B_0}
C {iopin.sym} -200 -1320 0 1 {name=p13 lab=SL2_0}
C {iopin.sym} -200 -1300 0 1 {name=p14 lab=BL2_0}
C {iopin.sym} -200 -1280 0 1 {name=p15 lab=BL1_1}
C {iopin.sym} -200 -1260 0 1 {name=p16 lab=SL1_1}
C {iopin.sym} -200 -1240 0 1 {name=p17 lab=BL1B_1}
C {iopin.sym} -200 -1220 0 1 {name=p18 lab=BL2B_1}
C {iopin.sym} -200 -1200 0 1 {name=p19 lab=SL2_1}
C {iopin.sym} -200 -1180 0 1 {name=p20 lab=BL2_1}
C {iopin.sym} -200 -1160 0 1 {name=p21 lab=BL1_2}
C {iopin.sym} -200 -1140 0 1 {name=p22 lab=SL1_2}
C {iopin.sym} -200 -1120 0 1 {name=p23 lab=BL1B_2}
C {iopin.sym} -200 -1100 0 1 {name=p24 lab=BL2B_2}
C {iopin.sym} -200 -1080 0 1 {name=p25 lab=SL2_2}
C {iopin.sym} -200 -1060 0 1 {name=p26 lab=BL2_2}
C {iopin.sym} -200 -1040 0 1 {name=p27 lab=BL1_3}
C {iopin.sym} -200 -1020 0 1 {name=p28 lab=SL1_3}
C {iopin.sym} -200 -1000 0 1 {name=p29 lab=BL1B_3}
C {iopin.sym} -200 -980 0 1 {name=p30 lab=BL2B_3}
C {iopin.sym} -200 -960 0 1 {name=p31 lab=SL2_3}
C {iopin.sym} -200 -940 0 1 {name=p32 lab=BL2_3}
C {iopin.sym} -200 -920 0 1 {name=p33 lab=BL1_4}
C {iopin.sym} -200 -900 0 1 {name=p34 lab=SL1_4}
C {iopin.sym} -200 -880 0 1 {name=p35 lab=BL1B_4}
C {iopin.sym} -200 -860 0 1 {name=p36 lab=BL2B_4}
C {iopin.sym} -200 -840 0 1 {name=p37 lab=SL2_4}
C {iopin.sym} -200 -820 0 1 {name=p38 lab=BL2_4}
C {iopin.sym} -200 -800 0 1 {name=p39 lab=BL1_5}
C {iopin.sym} -200 -780 0 1 {name=p40 lab=SL1_5}
C {iopin.sym} -200 -760 0 1 {name=p41 lab=BL1B_5}
C {iopin.sym} -200 -740 0 1 {name=p42 lab=BL2B_5}
C {iopin.sym} -200 -720 0 1 {name=p43 lab=SL2_5}
C {iopin.sym} -200 -700 0 1 {name=p44 lab=BL2_5}
C {iopin.sym} -200 -680 0 1 {name=p45 lab=BL1_6}
C {iopin.sym} -200 -660 0 1 {name=p46 lab=SL1_6}
C {iopin.sym} -200 -640 0 1 {name=p47 lab=BL1B_6}
C {iopin.sym} -200 -620 0 1 {name=p48 lab=BL2B_6}
C {iopin.sym} -200 -600 0 1 {name=p49 lab=SL2_6}
C {iopin.sym} -200 -580 0 1 {name=p50 lab=BL2_6}
C {iopin.sym} -200 -560 0 1 {name=p51 lab=BL1_7}
C {iopin.sym} -200 -540 0 1 {name=p52 lab=SL1_7}
C {iopin.sym} -200 -520 0 1 {name=p53 lab=BL1B_7}
C {iopin.sym} -200 -500 0 1 {name=p54 lab=BL2B_7}
C {iopin.sym} -200 -480 0 1 {name=p55 lab=SL2_7}
C {iopin.sym} -200 -460 0 1 {name=p56 lab=BL2_7}
C {iopin.sym} -200 -440 0 1 {name=p57 lab=VDD}
C {iopin.sym} -200 -420 0 1 {name=p58 lab=VSS}
C {fm_tcam_cell.sym} 0 2000 0 0 {name=xd0c0}
C {lab_pin.sym} -130 1950 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -130 1970 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -130 1990 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -130 2010 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -130 2030 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -130 2050 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 130 1950 0 1 {name=l7 sig_type=std_logic lab=BL1_0}
C {lab_pin.sym} 130 1970 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 130 1990 0 1 {name=l9 sig_type=std_logic lab=BL1B_0}
C {lab_pin.sym} 130 2010 0 1 {name=l10 sig_type=std_logic lab=BL2B_0}
C {lab_pin.sym} 130 2030 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 130 2050 0 1 {name=l12 sig_type=std_logic lab=BL2_0}
C {fm_tcam_cell.sym} 500 2000 0 0 {name=xd0c1}
C {lab_pin.sym} 370 1950 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 370 1970 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 370 1990 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 370 2010 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 370 2030 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 370 2050 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 630 1950 0 1 {name=l19 sig_type=std_logic lab=BL1_1}
C {lab_pin.sym} 630 1970 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 630 1990 0 1 {name=l21 sig_type=std_logic lab=BL1B_1}
C {lab_pin.sym} 630 2010 0 1 {name=l22 sig_type=std_logic lab=BL2B_1}
C {lab_pin.sym} 630 2030 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 630 2050 0 1 {name=l24 sig_type=std_logic lab=BL2_1}
C {fm_tcam_cell.sym} 1000 2000 0 0 {name=xd0c2}
C {lab_pin.sym} 870 1950 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 870 1970 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 870 1990 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 870 2010 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 870 2030 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 870 2050 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1130 1950 0 1 {name=l31 sig_type=std_logic lab=BL1_2}
C {lab_pin.sym} 1130 1970 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1130 1990 0 1 {name=l33 sig_type=std_logic lab=BL1B_2}
C {lab_pin.sym} 1130 2010 0 1 {name=l34 sig_type=std_logic lab=BL2B_2}
C {lab_pin.sym} 1130 2030 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1130 2050 0 1 {name=l36 sig_type=std_logic lab=BL2_2}
C {fm_tcam_cell.sym} 1500 2000 0 0 {name=xd0c3}
C {lab_pin.sym} 1370 1950 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1370 1970 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1370 1990 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1370 2010 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1370 2030 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1370 2050 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1630 1950 0 1 {name=l43 sig_type=std_logic lab=BL1_3}
C {lab_pin.sym} 1630 1970 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1630 1990 0 1 {name=l45 sig_type=std_logic lab=BL1B_3}
C {lab_pin.sym} 1630 2010 0 1 {name=l46 sig_type=std_logic lab=BL2B_3}
C {lab_pin.sym} 1630 2030 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1630 2050 0 1 {name=l48 sig_type=std_logic lab=BL2_3}
C {fm_tcam_cell.sym} 2000 2000 0 0 {name=xd0c4}
C {lab_pin.sym} 1870 1950 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1870 1970 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1870 1990 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1870 2010 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1870 2030 0 0 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1870 2050 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2130 1950 0 1 {name=l55 sig_type=std_logic lab=BL1_4}
C {lab_pin.sym} 2130 1970 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2130 1990 0 1 {name=l57 sig_type=std_logic lab=BL1B_4}
C {lab_pin.sym} 2130 2010 0 1 {name=l58 sig_type=std_logic lab=BL2B_4}
C {lab_pin.sym} 2130 2030 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2130 2050 0 1 {name=l60 sig_type=std_logic lab=BL2_4}
C {fm_tcam_cell.sym} 2500 2000 0 0 {name=xd0c5}
C {lab_pin.sym} 2370 1950 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2370 1970 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2370 1990 0 0 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2370 2010 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2370 2030 0 0 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2370 2050 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2630 1950 0 1 {name=l67 sig_type=std_logic lab=BL1_5}
C {lab_pin.sym} 2630 1970 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2630 1990 0 1 {name=l69 sig_type=std_logic lab=BL1B_5}
C {lab_pin.sym} 2630 2010 0 1 {name=l70 sig_type=std_logic lab=BL2B_5}
C {lab_pin.sym} 2630 2030 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2630 2050 0 1 {name=l72 sig_type=std_logic lab=BL2_5}
C {fm_tcam_cell.sym} 3000 2000 0 0 {name=xd0c6}
C {lab_pin.sym} 2870 1950 0 0 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2870 1970 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2870 1990 0 0 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2870 2010 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2870 2030 0 0 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2870 2050 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3130 1950 0 1 {name=l79 sig_type=std_logic lab=BL1_6}
C {lab_pin.sym} 3130 1970 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3130 1990 0 1 {name=l81 sig_type=std_logic lab=BL1B_6}
C {lab_pin.sym} 3130 2010 0 1 {name=l82 sig_type=std_logic lab=BL2B_6}
C {lab_pin.sym} 3130 2030 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3130 2050 0 1 {name=l84 sig_type=std_logic lab=BL2_6}
C {fm_tcam_cell.sym} 3500 2000 0 0 {name=xd0c7}
C {lab_pin.sym} 3370 1950 0 0 {name=l85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3370 1970 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3370 1990 0 0 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3370 2010 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3370 2030 0 0 {name=l89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3370 2050 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3630 1950 0 1 {name=l91 sig_type=std_logic lab=BL1_7}
C {lab_pin.sym} 3630 1970 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3630 1990 0 1 {name=l93 sig_type=std_logic lab=BL1B_7}
C {lab_pin.sym} 3630 2010 0 1 {name=l94 sig_type=std_logic lab=BL2B_7}
C {lab_pin.sym} 3630 2030 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3630 2050 0 1 {name=l96 sig_type=std_logic lab=BL2_7}
C {fm_tcam_cell.sym} 0 1800 0 0 {name=xr0c0}
C {lab_pin.sym} -130 1750 0 0 {name=l97 sig_type=std_logic lab=WL0}
C {lab_pin.sym} -130 1770 0 0 {name=l98 sig_type=std_logic lab=ML0}
C {lab_pin.sym} -130 1790 0 0 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -130 1810 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -130 1830 0 0 {name=l101 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -130 1850 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 130 1750 0 1 {name=l103 sig_type=std_logic lab=BL1_0}
C {lab_pin.sym} 130 1770 0 1 {name=l104 sig_type=std_logic lab=SL1_0}
C {lab_pin.sym} 130 1790 0 1 {name=l105 sig_type=std_logic lab=BL1B_0}
C {lab_pin.sym} 130 1810 0 1 {name=l106 sig_type=std_logic lab=BL2B_0}
C {lab_pin.sym} 130 1830 0 1 {name=l107 sig_type=std_logic lab=SL2_0}
C {lab_pin.sym} 130 1850 0 1 {name=l108 sig_type=std_logic lab=BL2_0}
C {fm_tcam_cell.sym} 500 1800 0 0 {name=xr0c1}
C {lab_pin.sym} 370 1750 0 0 {name=l109 sig_type=std_logic lab=WL0}
C {lab_pin.sym} 370 1770 0 0 {name=l110 sig_type=std_logic lab=ML0}
C {lab_pin.sym} 370 1790 0 0 {name=l111 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 370 1810 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 370 1830 0 0 {name=l113 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 370 1850 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 630 1750 0 1 {name=l115 sig_type=std_logic lab=BL1_1}
C {lab_pin.sym} 630 1770 0 1 {name=l116 sig_type=std_logic lab=SL1_1}
C {lab_pin.sym} 630 1790 0 1 {name=l117 sig_type=std_logic lab=BL1B_1}
C {lab_pin.sym} 630 1810 0 1 {name=l118 sig_type=std_logic lab=BL2B_1}
C {lab_pin.sym} 630 1830 0 1 {name=l119 sig_type=std_logic lab=SL2_1}
C {lab_pin.sym} 630 1850 0 1 {name=l120 sig_type=std_logic lab=BL2_1}
C {fm_tcam_cell.sym} 1000 1800 0 0 {name=xr0c2}
C {lab_pin.sym} 870 1750 0 0 {name=l121 sig_type=std_logic lab=WL0}
C {lab_pin.sym} 870 1770 0 0 {name=l122 sig_type=std_logic lab=ML0}
C {lab_pin.sym} 870 1790 0 0 {name=l123 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 870 1810 0 0 {name=l124 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 870 1830 0 0 {name=l125 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 870 1850 0 0 {name=l126 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1130 1750 0 1 {name=l127 sig_type=std_logic lab=BL1_2}
C {lab_pin.sym} 1130 1770 0 1 {name=l128 sig_type=std_logic lab=SL1_2}
C {lab_pin.sym} 1130 1790 0 1 {name=l129 sig_type=std_logic lab=BL1B_2}
C {lab_pin.sym} 1130 1810 0 1 {name=l130 sig_type=std_logic lab=BL2B_2}
C {lab_pin.sym} 1130 1830 0 1 {name=l131 sig_type=std_logic lab=SL2_2}
C {lab_pin.sym} 1130 1850 0 1 {name=l132 sig_type=std_logic lab=BL2_2}
C {fm_tcam_cell.sym} 1500 1800 0 0 {name=xr0c3}
C {lab_pin.sym} 1370 1750 0 0 {name=l133 sig_type=std_logic lab=WL0}
C {lab_pin.sym} 1370 1770 0 0 {name=l134 sig_type=std_logic lab=ML0}
C {lab_pin.sym} 1370 1790 0 0 {name=l135 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1370 1810 0 0 {name=l136 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1370 1830 0 0 {name=l137 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1370 1850 0 0 {name=l138 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1630 1750 0 1 {name=l139 sig_type=std_logic lab=BL1_3}
C {lab_pin.sym} 1630 1770 0 1 {name=l140 sig_type=std_logic lab=SL1_3}
C {lab_pin.sym} 1630 1790 0 1 {name=l141 sig_type=std_logic lab=BL1B_3}
C {lab_pin.sym} 1630 1810 0 1 {name=l142 sig_type=std_logic lab=BL2B_3}
C {lab_pin.sym} 1630 1830 0 1 {name=l143 sig_type=std_logic lab=SL2_3}
C {lab_pin.sym} 1630 1850 0 1 {name=l144 sig_type=std_logic lab=BL2_3}
C {fm_tcam_cell.sym} 2000 1800 0 0 {name=xr0c4}
C {lab_pin.sym} 1870 1750 0 0 {name=l145 sig_type=std_logic lab=WL0}
C {lab_pin.sym} 1870 1770 0 0 {name=l146 sig_type=std_logic lab=ML0}
C {lab_pin.sym} 1870 1790 0 0 {name=l147 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1870 1810 0 0 {name=l148 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1870 1830 0 0 {name=l149 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1870 1850 0 0 {name=l150 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2130 1750 0 1 {name=l151 sig_type=std_logic lab=BL1_4}
C {lab_pin.sym} 2130 1770 0 1 {name=l152 sig_type=std_logic lab=SL1_4}
C {lab_pin.sym} 2130 1790 0 1 {name=l153 sig_type=std_logic lab=BL1B_4}
C {lab_pin.sym} 2130 1810 0 1 {name=l154 sig_type=std_logic lab=BL2B_4}
C {lab_pin.sym} 2130 1830 0 1 {name=l155 sig_type=std_logic lab=SL2_4}
C {lab_pin.sym} 2130 1850 0 1 {name=l156 sig_type=std_logic lab=BL2_4}
C {fm_tcam_cell.sym} 2500 1800 0 0 {name=xr0c5}
C {lab_pin.sym} 2370 1750 0 0 {name=l157 sig_type=std_logic lab=WL0}
C {lab_pin.sym} 2370 1770 0 0 {name=l158 sig_type=std_logic lab=ML0}
C {lab_pin.sym} 2370 1790 0 0 {name=l159 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2370 1810 0 0 {name=l160 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2370 1830 0 0 {name=l161 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2370 1850 0 0 {name=l162 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2630 1750 0 1 {name=l163 sig_type=std_logic lab=BL1_5}
C {lab_pin.sym} 2630 1770 0 1 {name=l164 sig_type=std_logic lab=SL1_5}
C {lab_pin.sym} 2630 1790 0 1 {name=l165 sig_type=std_logic lab=BL1B_5}
C {lab_pin.sym} 2630 1810 0 1 {name=l166 sig_type=std_logic lab=BL2B_5}
C {lab_pin.sym} 2630 1830 0 1 {name=l167 sig_type=std_logic lab=SL2_5}
C {lab_pin.sym} 2630 1850 0 1 {name=l168 sig_type=std_logic lab=BL2_5}
C {fm_tcam_cell.sym} 3000 1800 0 0 {name=xr0c6}
C {lab_pin.sym} 2870 1750 0 0 {name=l169 sig_type=std_logic lab=WL0}
C {lab_pin.sym} 2870 1770 0 0 {name=l170 sig_type=std_logic lab=ML0}
C {lab_pin.sym} 2870 1790 0 0 {name=l171 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2870 1810 0 0 {name=l172 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2870 1830 0 0 {name=l173 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2870 1850 0 0 {name=l174 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3130 1750 0 1 {name=l175 sig_type=std_logic lab=BL1_6}
C {lab_pin.sym} 3130 1770 0 1 {name=l176 sig_type=std_logic lab=SL1_6}
C {lab_pin.sym} 3130 1790 0 1 {name=l177 sig_type=std_logic lab=BL1B_6}
C {lab_pin.sym} 3130 1810 0 1 {name=l178 sig_type=std_logic lab=BL2B_6}
C {lab_pin.sym} 3130 1830 0 1 {name=l179 sig_type=std_logic lab=SL2_6}
C {lab_pin.sym} 3130 1850 0 1 {name=l180 sig_type=std_logic lab=BL2_6}
C {fm_tcam_cell.sym} 3500 1800 0 0 {name=xr0c7}
C {lab_pin.sym} 3370 1750 0 0 {name=l181 sig_type=std_logic lab=WL0}
C {lab_pin.sym} 3370 1770 0 0 {name=l182 sig_type=std_logic lab=ML0}
C {lab_pin.sym} 3370 1790 0 0 {name=l183 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3370 1810 0 0 {name=l184 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3370 1830 0 0 {name=l185 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3370 1850 0 0 {name=l186 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3630 1750 0 1 {name=l187 sig_type=std_logic lab=BL1_7}
C {lab_pin.sym} 3630 1770 0 1 {name=l188 sig_type=std_logic lab=SL1_7}
C {lab_pin.sym} 3630 1790 0 1 {name=l189 sig_type=std_logic lab=BL1B_7}
C {lab_pin.sym} 3630 1810 0 1 {name=l190 sig_type=std_logic lab=BL2B_7}
C {lab_pin.sym} 3630 1830 0 1 {name=l191 sig_type=std_logic lab=SL2_7}
C {lab_pin.sym} 3630 1850 0 1 {name=l192 sig_type=std_logic lab=BL2_7}
C {fm_tcam_cell.sym} 0 1600 0 0 {name=xr1c0}
C {lab_pin.sym} -130 1550 0 0 {name=l193 sig_type=std_logic lab=WL1}
C {lab_pin.sym} -130 1570 0 0 {name=l194 sig_type=std_logic lab=ML1}
C {lab_pin.sym} -130 1590 0 0 {name=l195 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -130 1610 0 0 {name=l196 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -130 1630 0 0 {name=l197 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -130 1650 0 0 {name=l198 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 130 1550 0 1 {name=l199 sig_type=std_logic lab=BL1_0}
C {lab_pin.sym} 130 1570 0 1 {name=l200 sig_type=std_logic lab=SL1_0}
C {lab_pin.sym} 130 1590 0 1 {name=l201 sig_type=std_logic lab=BL1B_0}
C {lab_pin.sym} 130 1610 0 1 {name=l202 sig_type=std_logic lab=BL2B_0}
C {lab_pin.sym} 130 1630 0 1 {name=l203 sig_type=std_logic lab=SL2_0}
C {lab_pin.sym} 130 1650 0 1 {name=l204 sig_type=std_logic lab=BL2_0}
C {fm_tcam_cell.sym} 500 1600 0 0 {name=xr1c1}
C {lab_pin.sym} 370 1550 0 0 {name=l205 sig_type=std_logic lab=WL1}
C {lab_pin.sym} 370 1570 0 0 {name=l206 sig_type=std_logic lab=ML1}
C {lab_pin.sym} 370 1590 0 0 {name=l207 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 370 1610 0 0 {name=l208 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 370 1630 0 0 {name=l209 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 370 1650 0 0 {name=l210 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 630 1550 0 1 {name=l211 sig_type=std_logic lab=BL1_1}
C {lab_pin.sym} 630 1570 0 1 {name=l212 sig_type=std_logic lab=SL1_1}
C {lab_pin.sym} 630 1590 0 1 {name=l213 sig_type=std_logic lab=BL1B_1}
C {lab_pin.sym} 630 1610 0 1 {name=l214 sig_type=std_logic lab=BL2B_1}
C {lab_pin.sym} 630 1630 0 1 {name=l215 sig_type=std_logic lab=SL2_1}
C {lab_pin.sym} 630 1650 0 1 {name=l216 sig_type=std_logic lab=BL2_1}
C {fm_tcam_cell.sym} 1000 1600 0 0 {name=xr1c2}
C {lab_pin.sym} 870 1550 0 0 {name=l217 sig_type=std_logic lab=WL1}
C {lab_pin.sym} 870 1570 0 0 {name=l218 sig_type=std_logic lab=ML1}
C {lab_pin.sym} 870 1590 0 0 {name=l219 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 870 1610 0 0 {name=l220 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 870 1630 0 0 {name=l221 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 870 1650 0 0 {name=l222 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1130 1550 0 1 {name=l223 sig_type=std_logic lab=BL1_2}
C {lab_pin.sym} 1130 1570 0 1 {name=l224 sig_type=std_logic lab=SL1_2}
C {lab_pin.sym} 1130 1590 0 1 {name=l225 sig_type=std_logic lab=BL1B_2}
C {lab_pin.sym} 1130 1610 0 1 {name=l226 sig_type=std_logic lab=BL2B_2}
C {lab_pin.sym} 1130 1630 0 1 {name=l227 sig_type=std_logic lab=SL2_2}
C {lab_pin.sym} 1130 1650 0 1 {name=l228 sig_type=std_logic lab=BL2_2}
C {fm_tcam_cell.sym} 1500 1600 0 0 {name=xr1c3}
C {lab_pin.sym} 1370 1550 0 0 {name=l229 sig_type=std_logic lab=WL1}
C {lab_pin.sym} 1370 1570 0 0 {name=l230 sig_type=std_logic lab=ML1}
C {lab_pin.sym} 1370 1590 0 0 {name=l231 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1370 1610 0 0 {name=l232 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1370 1630 0 0 {name=l233 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1370 1650 0 0 {name=l234 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1630 1550 0 1 {name=l235 sig_type=std_logic lab=BL1_3}
C {lab_pin.sym} 1630 1570 0 1 {name=l236 sig_type=std_logic lab=SL1_3}
C {lab_pin.sym} 1630 1590 0 1 {name=l237 sig_type=std_logic lab=BL1B_3}
C {lab_pin.sym} 1630 1610 0 1 {name=l238 sig_type=std_logic lab=BL2B_3}
C {lab_pin.sym} 1630 1630 0 1 {name=l239 sig_type=std_logic lab=SL2_3}
C {lab_pin.sym} 1630 1650 0 1 {name=l240 sig_type=std_logic lab=BL2_3}
C {fm_tcam_cell.sym} 2000 1600 0 0 {name=xr1c4}
C {lab_pin.sym} 1870 1550 0 0 {name=l241 sig_type=std_logic lab=WL1}
C {lab_pin.sym} 1870 1570 0 0 {name=l242 sig_type=std_logic lab=ML1}
C {lab_pin.sym} 1870 1590 0 0 {name=l243 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1870 1610 0 0 {name=l244 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1870 1630 0 0 {name=l245 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1870 1650 0 0 {name=l246 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2130 1550 0 1 {name=l247 sig_type=std_logic lab=BL1_4}
C {lab_pin.sym} 2130 1570 0 1 {name=l248 sig_type=std_logic lab=SL1_4}
C {lab_pin.sym} 2130 1590 0 1 {name=l249 sig_type=std_logic lab=BL1B_4}
C {lab_pin.sym} 2130 1610 0 1 {name=l250 sig_type=std_logic lab=BL2B_4}
C {lab_pin.sym} 2130 1630 0 1 {name=l251 sig_type=std_logic lab=SL2_4}
C {lab_pin.sym} 2130 1650 0 1 {name=l252 sig_type=std_logic lab=BL2_4}
C {fm_tcam_cell.sym} 2500 1600 0 0 {name=xr1c5}
C {lab_pin.sym} 2370 1550 0 0 {name=l253 sig_type=std_logic lab=WL1}
C {lab_pin.sym} 2370 1570 0 0 {name=l254 sig_type=std_logic lab=ML1}
C {lab_pin.sym} 2370 1590 0 0 {name=l255 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2370 1610 0 0 {name=l256 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2370 1630 0 0 {name=l257 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2370 1650 0 0 {name=l258 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2630 1550 0 1 {name=l259 sig_type=std_logic lab=BL1_5}
C {lab_pin.sym} 2630 1570 0 1 {name=l260 sig_type=std_logic lab=SL1_5}
C {lab_pin.sym} 2630 1590 0 1 {name=l261 sig_type=std_logic lab=BL1B_5}
C {lab_pin.sym} 2630 1610 0 1 {name=l262 sig_type=std_logic lab=BL2B_5}
C {lab_pin.sym} 2630 1630 0 1 {name=l263 sig_type=std_logic lab=SL2_5}
C {lab_pin.sym} 2630 1650 0 1 {name=l264 sig_type=std_logic lab=BL2_5}
C {fm_tcam_cell.sym} 3000 1600 0 0 {name=xr1c6}
C {lab_pin.sym} 2870 1550 0 0 {name=l265 sig_type=std_logic lab=WL1}
C {lab_pin.sym} 2870 1570 0 0 {name=l266 sig_type=std_logic lab=ML1}
C {lab_pin.sym} 2870 1590 0 0 {name=l267 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2870 1610 0 0 {name=l268 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2870 1630 0 0 {name=l269 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2870 1650 0 0 {name=l270 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3130 1550 0 1 {name=l271 sig_type=std_logic lab=BL1_6}
C {lab_pin.sym} 3130 1570 0 1 {name=l272 sig_type=std_logic lab=SL1_6}
C {lab_pin.sym} 3130 1590 0 1 {name=l273 sig_type=std_logic lab=BL1B_6}
C {lab_pin.sym} 3130 1610 0 1 {name=l274 sig_type=std_logic lab=BL2B_6}
C {lab_pin.sym} 3130 1630 0 1 {name=l275 sig_type=std_logic lab=SL2_6}
C {lab_pin.sym} 3130 1650 0 1 {name=l276 sig_type=std_logic lab=BL2_6}
C {fm_tcam_cell.sym} 3500 1600 0 0 {name=xr1c7}
C {lab_pin.sym} 3370 1550 0 0 {name=l277 sig_type=std_logic lab=WL1}
C {lab_pin.sym} 3370 1570 0 0 {name=l278 sig_type=std_logic lab=ML1}
C {lab_pin.sym} 3370 1590 0 0 {name=l279 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3370 1610 0 0 {name=l280 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3370 1630 0 0 {name=l281 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3370 1650 0 0 {name=l282 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3630 1550 0 1 {name=l283 sig_type=std_logic lab=BL1_7}
C {lab_pin.sym} 3630 1570 0 1 {name=l284 sig_type=std_logic lab=SL1_7}
C {lab_pin.sym} 3630 1590 0 1 {name=l285 sig_type=std_logic lab=BL1B_7}
C {lab_pin.sym} 3630 1610 0 1 {name=l286 sig_type=std_logic lab=BL2B_7}
C {lab_pin.sym} 3630 1630 0 1 {name=l287 sig_type=std_logic lab=SL2_7}
C {lab_pin.sym} 3630 1650 0 1 {name=l288 sig_type=std_logic lab=BL2_7}
C {fm_tcam_cell.sym} 0 1400 0 0 {name=xr2c0}
C {lab_pin.sym} -130 1350 0 0 {name=l289 sig_type=std_logic lab=WL2}
C {lab_pin.sym} -130 1370 0 0 {name=l290 sig_type=std_logic lab=ML2}
C {lab_pin.sym} -130 1390 0 0 {name=l291 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -130 1410 0 0 {name=l292 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -130 1430 0 0 {name=l293 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -130 1450 0 0 {name=l294 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 130 1350 0 1 {name=l295 sig_type=std_logic lab=BL1_0}
C {lab_pin.sym} 130 1370 0 1 {name=l296 sig_type=std_logic lab=SL1_0}
C {lab_pin.sym} 130 1390 0 1 {name=l297 sig_type=std_logic lab=BL1B_0}
C {lab_pin.sym} 130 1410 0 1 {name=l298 sig_type=std_logic lab=BL2B_0}
C {lab_pin.sym} 130 1430 0 1 {name=l299 sig_type=std_logic lab=SL2_0}
C {lab_pin.sym} 130 1450 0 1 {name=l300 sig_type=std_logic lab=BL2_0}
C {fm_tcam_cell.sym} 500 1400 0 0 {name=xr2c1}
C {lab_pin.sym} 370 1350 0 0 {name=l301 sig_type=std_logic lab=WL2}
C {lab_pin.sym} 370 1370 0 0 {name=l302 sig_type=std_logic lab=ML2}
C {lab_pin.sym} 370 1390 0 0 {name=l303 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 370 1410 0 0 {name=l304 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 370 1430 0 0 {name=l305 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 370 1450 0 0 {name=l306 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 630 1350 0 1 {name=l307 sig_type=std_logic lab=BL1_1}
C {lab_pin.sym} 630 1370 0 1 {name=l308 sig_type=std_logic lab=SL1_1}
C {lab_pin.sym} 630 1390 0 1 {name=l309 sig_type=std_logic lab=BL1B_1}
C {lab_pin.sym} 630 1410 0 1 {name=l310 sig_type=std_logic lab=BL2B_1}
C {lab_pin.sym} 630 1430 0 1 {name=l311 sig_type=std_logic lab=SL2_1}
C {lab_pin.sym} 630 1450 0 1 {name=l312 sig_type=std_logic lab=BL2_1}
C {fm_tcam_cell.sym} 1000 1400 0 0 {name=xr2c2}
C {lab_pin.sym} 870 1350 0 0 {name=l313 sig_type=std_logic lab=WL2}
C {lab_pin.sym} 870 1370 0 0 {name=l314 sig_type=std_logic lab=ML2}
C {lab_pin.sym} 870 1390 0 0 {name=l315 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 870 1410 0 0 {name=l316 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 870 1430 0 0 {name=l317 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 870 1450 0 0 {name=l318 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1130 1350 0 1 {name=l319 sig_type=std_logic lab=BL1_2}
C {lab_pin.sym} 1130 1370 0 1 {name=l320 sig_type=std_logic lab=SL1_2}
C {lab_pin.sym} 1130 1390 0 1 {name=l321 sig_type=std_logic lab=BL1B_2}
C {lab_pin.sym} 1130 1410 0 1 {name=l322 sig_type=std_logic lab=BL2B_2}
C {lab_pin.sym} 1130 1430 0 1 {name=l323 sig_type=std_logic lab=SL2_2}
C {lab_pin.sym} 1130 1450 0 1 {name=l324 sig_type=std_logic lab=BL2_2}
C {fm_tcam_cell.sym} 1500 1400 0 0 {name=xr2c3}
C {lab_pin.sym} 1370 1350 0 0 {name=l325 sig_type=std_logic lab=WL2}
C {lab_pin.sym} 1370 1370 0 0 {name=l326 sig_type=std_logic lab=ML2}
C {lab_pin.sym} 1370 1390 0 0 {name=l327 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1370 1410 0 0 {name=l328 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1370 1430 0 0 {name=l329 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1370 1450 0 0 {name=l330 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1630 1350 0 1 {name=l331 sig_type=std_logic lab=BL1_3}
C {lab_pin.sym} 1630 1370 0 1 {name=l332 sig_type=std_logic lab=SL1_3}
C {lab_pin.sym} 1630 1390 0 1 {name=l333 sig_type=std_logic lab=BL1B_3}
C {lab_pin.sym} 1630 1410 0 1 {name=l334 sig_type=std_logic lab=BL2B_3}
C {lab_pin.sym} 1630 1430 0 1 {name=l335 sig_type=std_logic lab=SL2_3}
C {lab_pin.sym} 1630 1450 0 1 {name=l336 sig_type=std_logic lab=BL2_3}
C {fm_tcam_cell.sym} 2000 1400 0 0 {name=xr2c4}
C {lab_pin.sym} 1870 1350 0 0 {name=l337 sig_type=std_logic lab=WL2}
C {lab_pin.sym} 1870 1370 0 0 {name=l338 sig_type=std_logic lab=ML2}
C {lab_pin.sym} 1870 1390 0 0 {name=l339 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1870 1410 0 0 {name=l340 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1870 1430 0 0 {name=l341 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1870 1450 0 0 {name=l342 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2130 1350 0 1 {name=l343 sig_type=std_logic lab=BL1_4}
C {lab_pin.sym} 2130 1370 0 1 {name=l344 sig_type=std_logic lab=SL1_4}
C {lab_pin.sym} 2130 1390 0 1 {name=l345 sig_type=std_logic lab=BL1B_4}
C {lab_pin.sym} 2130 1410 0 1 {name=l346 sig_type=std_logic lab=BL2B_4}
C {lab_pin.sym} 2130 1430 0 1 {name=l347 sig_type=std_logic lab=SL2_4}
C {lab_pin.sym} 2130 1450 0 1 {name=l348 sig_type=std_logic lab=BL2_4}
C {fm_tcam_cell.sym} 2500 1400 0 0 {name=xr2c5}
C {lab_pin.sym} 2370 1350 0 0 {name=l349 sig_type=std_logic lab=WL2}
C {lab_pin.sym} 2370 1370 0 0 {name=l350 sig_type=std_logic lab=ML2}
C {lab_pin.sym} 2370 1390 0 0 {name=l351 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2370 1410 0 0 {name=l352 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2370 1430 0 0 {name=l353 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2370 1450 0 0 {name=l354 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2630 1350 0 1 {name=l355 sig_type=std_logic lab=BL1_5}
C {lab_pin.sym} 2630 1370 0 1 {name=l356 sig_type=std_logic lab=SL1_5}
C {lab_pin.sym} 2630 1390 0 1 {name=l357 sig_type=std_logic lab=BL1B_5}
C {lab_pin.sym} 2630 1410 0 1 {name=l358 sig_type=std_logic lab=BL2B_5}
C {lab_pin.sym} 2630 1430 0 1 {name=l359 sig_type=std_logic lab=SL2_5}
C {lab_pin.sym} 2630 1450 0 1 {name=l360 sig_type=std_logic lab=BL2_5}
C {fm_tcam_cell.sym} 3000 1400 0 0 {name=xr2c6}
C {lab_pin.sym} 2870 1350 0 0 {name=l361 sig_type=std_logic lab=WL2}
C {lab_pin.sym} 2870 1370 0 0 {name=l362 sig_type=std_logic lab=ML2}
C {lab_pin.sym} 2870 1390 0 0 {name=l363 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2870 1410 0 0 {name=l364 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2870 1430 0 0 {name=l365 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2870 1450 0 0 {name=l366 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3130 1350 0 1 {name=l367 sig_type=std_logic lab=BL1_6}
C {lab_pin.sym} 3130 1370 0 1 {name=l368 sig_type=std_logic lab=SL1_6}
C {lab_pin.sym} 3130 1390 0 1 {name=l369 sig_type=std_logic lab=BL1B_6}
C {lab_pin.sym} 3130 1410 0 1 {name=l370 sig_type=std_logic lab=BL2B_6}
C {lab_pin.sym} 3130 1430 0 1 {name=l371 sig_type=std_logic lab=SL2_6}
C {lab_pin.sym} 3130 1450 0 1 {name=l372 sig_type=std_logic lab=BL2_6}
C {fm_tcam_cell.sym} 3500 1400 0 0 {name=xr2c7}
C {lab_pin.sym} 3370 1350 0 0 {name=l373 sig_type=std_logic lab=WL2}
C {lab_pin.sym} 3370 1370 0 0 {name=l374 sig_type=std_logic lab=ML2}
C {lab_pin.sym} 3370 1390 0 0 {name=l375 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3370 1410 0 0 {name=l376 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3370 1430 0 0 {name=l377 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3370 1450 0 0 {name=l378 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3630 1350 0 1 {name=l379 sig_type=std_logic lab=BL1_7}
C {lab_pin.sym} 3630 1370 0 1 {name=l380 sig_type=std_logic lab=SL1_7}
C {lab_pin.sym} 3630 1390 0 1 {name=l381 sig_type=std_logic lab=BL1B_7}
C {lab_pin.sym} 3630 1410 0 1 {name=l382 sig_type=std_logic lab=BL2B_7}
C {lab_pin.sym} 3630 1430 0 1 {name=l383 sig_type=std_logic lab=SL2_7}
C {lab_pin.sym} 3630 1450 0 1 {name=l384 sig_type=std_logic lab=BL2_7}
C {fm_tcam_cell.sym} 0 1200 0 0 {name=xr3c0}
C {lab_pin.sym} -130 1150 0 0 {name=l385 sig_type=std_logic lab=WL3}
C {lab_pin.sym} -130 1170 0 0 {name=l386 sig_type=std_logic lab=ML3}
C {lab_pin.sym} -130 1190 0 0 {name=l387 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -130 1210 0 0 {name=l388 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -130 1230 0 0 {name=l389 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -130 1250 0 0 {name=l390 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 130 1150 0 1 {name=l391 sig_type=std_logic lab=BL1_0}
C {lab_pin.sym} 130 1170 0 1 {name=l392 sig_type=std_logic lab=SL1_0}
C {lab_pin.sym} 130 1190 0 1 {name=l393 sig_type=std_logic lab=BL1B_0}
C {lab_pin.sym} 130 1210 0 1 {name=l394 sig_type=std_logic lab=BL2B_0}
C {lab_pin.sym} 130 1230 0 1 {name=l395 sig_type=std_logic lab=SL2_0}
C {lab_pin.sym} 130 1250 0 1 {name=l396 sig_type=std_logic lab=BL2_0}
C {fm_tcam_cell.sym} 500 1200 0 0 {name=xr3c1}
C {lab_pin.sym} 370 1150 0 0 {name=l397 sig_type=std_logic lab=WL3}
C {lab_pin.sym} 370 1170 0 0 {name=l398 sig_type=std_logic lab=ML3}
C {lab_pin.sym} 370 1190 0 0 {name=l399 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 370 1210 0 0 {name=l400 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 370 1230 0 0 {name=l401 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 370 1250 0 0 {name=l402 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 630 1150 0 1 {name=l403 sig_type=std_logic lab=BL1_1}
C {lab_pin.sym} 630 1170 0 1 {name=l404 sig_type=std_logic lab=SL1_1}
C {lab_pin.sym} 630 1190 0 1 {name=l405 sig_type=std_logic lab=BL1B_1}
C {lab_pin.sym} 630 1210 0 1 {name=l406 sig_type=std_logic lab=BL2B_1}
C {lab_pin.sym} 630 1230 0 1 {name=l407 sig_type=std_logic lab=SL2_1}
C {lab_pin.sym} 630 1250 0 1 {name=l408 sig_type=std_logic lab=BL2_1}
C {fm_tcam_cell.sym} 1000 1200 0 0 {name=xr3c2}
C {lab_pin.sym} 870 1150 0 0 {name=l409 sig_type=std_logic lab=WL3}
C {lab_pin.sym} 870 1170 0 0 {name=l410 sig_type=std_logic lab=ML3}
C {lab_pin.sym} 870 1190 0 0 {name=l411 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 870 1210 0 0 {name=l412 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 870 1230 0 0 {name=l413 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 870 1250 0 0 {name=l414 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1130 1150 0 1 {name=l415 sig_type=std_logic lab=BL1_2}
C {lab_pin.sym} 1130 1170 0 1 {name=l416 sig_type=std_logic lab=SL1_2}
C {lab_pin.sym} 1130 1190 0 1 {name=l417 sig_type=std_logic lab=BL1B_2}
C {lab_pin.sym} 1130 1210 0 1 {name=l418 sig_type=std_logic lab=BL2B_2}
C {lab_pin.sym} 1130 1230 0 1 {name=l419 sig_type=std_logic lab=SL2_2}
C {lab_pin.sym} 1130 1250 0 1 {name=l420 sig_type=std_logic lab=BL2_2}
C {fm_tcam_cell.sym} 1500 1200 0 0 {name=xr3c3}
C {lab_pin.sym} 1370 1150 0 0 {name=l421 sig_type=std_logic lab=WL3}
C {lab_pin.sym} 1370 1170 0 0 {name=l422 sig_type=std_logic lab=ML3}
C {lab_pin.sym} 1370 1190 0 0 {name=l423 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1370 1210 0 0 {name=l424 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1370 1230 0 0 {name=l425 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1370 1250 0 0 {name=l426 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1630 1150 0 1 {name=l427 sig_type=std_logic lab=BL1_3}
C {lab_pin.sym} 1630 1170 0 1 {name=l428 sig_type=std_logic lab=SL1_3}
C {lab_pin.sym} 1630 1190 0 1 {name=l429 sig_type=std_logic lab=BL1B_3}
C {lab_pin.sym} 1630 1210 0 1 {name=l430 sig_type=std_logic lab=BL2B_3}
C {lab_pin.sym} 1630 1230 0 1 {name=l431 sig_type=std_logic lab=SL2_3}
C {lab_pin.sym} 1630 1250 0 1 {name=l432 sig_type=std_logic lab=BL2_3}
C {fm_tcam_cell.sym} 2000 1200 0 0 {name=xr3c4}
C {lab_pin.sym} 1870 1150 0 0 {name=l433 sig_type=std_logic lab=WL3}
C {lab_pin.sym} 1870 1170 0 0 {name=l434 sig_type=std_logic lab=ML3}
C {lab_pin.sym} 1870 1190 0 0 {name=l435 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1870 1210 0 0 {name=l436 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1870 1230 0 0 {name=l437 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1870 1250 0 0 {name=l438 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2130 1150 0 1 {name=l439 sig_type=std_logic lab=BL1_4}
C {lab_pin.sym} 2130 1170 0 1 {name=l440 sig_type=std_logic lab=SL1_4}
C {lab_pin.sym} 2130 1190 0 1 {name=l441 sig_type=std_logic lab=BL1B_4}
C {lab_pin.sym} 2130 1210 0 1 {name=l442 sig_type=std_logic lab=BL2B_4}
C {lab_pin.sym} 2130 1230 0 1 {name=l443 sig_type=std_logic lab=SL2_4}
C {lab_pin.sym} 2130 1250 0 1 {name=l444 sig_type=std_logic lab=BL2_4}
C {fm_tcam_cell.sym} 2500 1200 0 0 {name=xr3c5}
C {lab_pin.sym} 2370 1150 0 0 {name=l445 sig_type=std_logic lab=WL3}
C {lab_pin.sym} 2370 1170 0 0 {name=l446 sig_type=std_logic lab=ML3}
C {lab_pin.sym} 2370 1190 0 0 {name=l447 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2370 1210 0 0 {name=l448 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2370 1230 0 0 {name=l449 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2370 1250 0 0 {name=l450 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2630 1150 0 1 {name=l451 sig_type=std_logic lab=BL1_5}
C {lab_pin.sym} 2630 1170 0 1 {name=l452 sig_type=std_logic lab=SL1_5}
C {lab_pin.sym} 2630 1190 0 1 {name=l453 sig_type=std_logic lab=BL1B_5}
C {lab_pin.sym} 2630 1210 0 1 {name=l454 sig_type=std_logic lab=BL2B_5}
C {lab_pin.sym} 2630 1230 0 1 {name=l455 sig_type=std_logic lab=SL2_5}
C {lab_pin.sym} 2630 1250 0 1 {name=l456 sig_type=std_logic lab=BL2_5}
C {fm_tcam_cell.sym} 3000 1200 0 0 {name=xr3c6}
C {lab_pin.sym} 2870 1150 0 0 {name=l457 sig_type=std_logic lab=WL3}
C {lab_pin.sym} 2870 1170 0 0 {name=l458 sig_type=std_logic lab=ML3}
C {lab_pin.sym} 2870 1190 0 0 {name=l459 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2870 1210 0 0 {name=l460 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2870 1230 0 0 {name=l461 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2870 1250 0 0 {name=l462 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3130 1150 0 1 {name=l463 sig_type=std_logic lab=BL1_6}
C {lab_pin.sym} 3130 1170 0 1 {name=l464 sig_type=std_logic lab=SL1_6}
C {lab_pin.sym} 3130 1190 0 1 {name=l465 sig_type=std_logic lab=BL1B_6}
C {lab_pin.sym} 3130 1210 0 1 {name=l466 sig_type=std_logic lab=BL2B_6}
C {lab_pin.sym} 3130 1230 0 1 {name=l467 sig_type=std_logic lab=SL2_6}
C {lab_pin.sym} 3130 1250 0 1 {name=l468 sig_type=std_logic lab=BL2_6}
C {fm_tcam_cell.sym} 3500 1200 0 0 {name=xr3c7}
C {lab_pin.sym} 3370 1150 0 0 {name=l469 sig_type=std_logic lab=WL3}
C {lab_pin.sym} 3370 1170 0 0 {name=l470 sig_type=std_logic lab=ML3}
C {lab_pin.sym} 3370 1190 0 0 {name=l471 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3370 1210 0 0 {name=l472 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3370 1230 0 0 {name=l473 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3370 1250 0 0 {name=l474 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3630 1150 0 1 {name=l475 sig_type=std_logic lab=BL1_7}
C {lab_pin.sym} 3630 1170 0 1 {name=l476 sig_type=std_logic lab=SL1_7}
C {lab_pin.sym} 3630 1190 0 1 {name=l477 sig_type=std_logic lab=BL1B_7}
C {lab_pin.sym} 3630 1210 0 1 {name=l478 sig_type=std_logic lab=BL2B_7}
C {lab_pin.sym} 3630 1230 0 1 {name=l479 sig_type=std_logic lab=SL2_7}
C {lab_pin.sym} 3630 1250 0 1 {name=l480 sig_type=std_logic lab=BL2_7}
C {fm_tcam_cell.sym} 0 1000 0 0 {name=xd5c0}
C {lab_pin.sym} -130 950 0 0 {name=l481 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -130 970 0 0 {name=l482 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -130 990 0 0 {name=l483 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -130 1010 0 0 {name=l484 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -130 1030 0 0 {name=l485 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -130 1050 0 0 {name=l486 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 130 950 0 1 {name=l487 sig_type=std_logic lab=BL1_0}
C {lab_pin.sym} 130 970 0 1 {name=l488 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 130 990 0 1 {name=l489 sig_type=std_logic lab=BL1B_0}
C {lab_pin.sym} 130 1010 0 1 {name=l490 sig_type=std_logic lab=BL2B_0}
C {lab_pin.sym} 130 1030 0 1 {name=l491 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 130 1050 0 1 {name=l492 sig_type=std_logic lab=BL2_0}
C {fm_tcam_cell.sym} 500 1000 0 0 {name=xd5c1}
C {lab_pin.sym} 370 950 0 0 {name=l493 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 370 970 0 0 {name=l494 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 370 990 0 0 {name=l495 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 370 1010 0 0 {name=l496 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 370 1030 0 0 {name=l497 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 370 1050 0 0 {name=l498 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 630 950 0 1 {name=l499 sig_type=std_logic lab=BL1_1}
C {lab_pin.sym} 630 970 0 1 {name=l500 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 630 990 0 1 {name=l501 sig_type=std_logic lab=BL1B_1}
C {lab_pin.sym} 630 1010 0 1 {name=l502 sig_type=std_logic lab=BL2B_1}
C {lab_pin.sym} 630 1030 0 1 {name=l503 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 630 1050 0 1 {name=l504 sig_type=std_logic lab=BL2_1}
C {fm_tcam_cell.sym} 1000 1000 0 0 {name=xd5c2}
C {lab_pin.sym} 870 950 0 0 {name=l505 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 870 970 0 0 {name=l506 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 870 990 0 0 {name=l507 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 870 1010 0 0 {name=l508 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 870 1030 0 0 {name=l509 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 870 1050 0 0 {name=l510 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1130 950 0 1 {name=l511 sig_type=std_logic lab=BL1_2}
C {lab_pin.sym} 1130 970 0 1 {name=l512 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1130 990 0 1 {name=l513 sig_type=std_logic lab=BL1B_2}
C {lab_pin.sym} 1130 1010 0 1 {name=l514 sig_type=std_logic lab=BL2B_2}
C {lab_pin.sym} 1130 1030 0 1 {name=l515 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1130 1050 0 1 {name=l516 sig_type=std_logic lab=BL2_2}
C {fm_tcam_cell.sym} 1500 1000 0 0 {name=xd5c3}
C {lab_pin.sym} 1370 950 0 0 {name=l517 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1370 970 0 0 {name=l518 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1370 990 0 0 {name=l519 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1370 1010 0 0 {name=l520 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1370 1030 0 0 {name=l521 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1370 1050 0 0 {name=l522 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1630 950 0 1 {name=l523 sig_type=std_logic lab=BL1_3}
C {lab_pin.sym} 1630 970 0 1 {name=l524 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1630 990 0 1 {name=l525 sig_type=std_logic lab=BL1B_3}
C {lab_pin.sym} 1630 1010 0 1 {name=l526 sig_type=std_logic lab=BL2B_3}
C {lab_pin.sym} 1630 1030 0 1 {name=l527 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1630 1050 0 1 {name=l528 sig_type=std_logic lab=BL2_3}
C {fm_tcam_cell.sym} 2000 1000 0 0 {name=xd5c4}
C {lab_pin.sym} 1870 950 0 0 {name=l529 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1870 970 0 0 {name=l530 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1870 990 0 0 {name=l531 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1870 1010 0 0 {name=l532 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1870 1030 0 0 {name=l533 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1870 1050 0 0 {name=l534 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2130 950 0 1 {name=l535 sig_type=std_logic lab=BL1_4}
C {lab_pin.sym} 2130 970 0 1 {name=l536 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2130 990 0 1 {name=l537 sig_type=std_logic lab=BL1B_4}
C {lab_pin.sym} 2130 1010 0 1 {name=l538 sig_type=std_logic lab=BL2B_4}
C {lab_pin.sym} 2130 1030 0 1 {name=l539 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2130 1050 0 1 {name=l540 sig_type=std_logic lab=BL2_4}
C {fm_tcam_cell.sym} 2500 1000 0 0 {name=xd5c5}
C {lab_pin.sym} 2370 950 0 0 {name=l541 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2370 970 0 0 {name=l542 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2370 990 0 0 {name=l543 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2370 1010 0 0 {name=l544 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2370 1030 0 0 {name=l545 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2370 1050 0 0 {name=l546 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2630 950 0 1 {name=l547 sig_type=std_logic lab=BL1_5}
C {lab_pin.sym} 2630 970 0 1 {name=l548 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2630 990 0 1 {name=l549 sig_type=std_logic lab=BL1B_5}
C {lab_pin.sym} 2630 1010 0 1 {name=l550 sig_type=std_logic lab=BL2B_5}
C {lab_pin.sym} 2630 1030 0 1 {name=l551 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2630 1050 0 1 {name=l552 sig_type=std_logic lab=BL2_5}
C {fm_tcam_cell.sym} 3000 1000 0 0 {name=xd5c6}
C {lab_pin.sym} 2870 950 0 0 {name=l553 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2870 970 0 0 {name=l554 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2870 990 0 0 {name=l555 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2870 1010 0 0 {name=l556 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2870 1030 0 0 {name=l557 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2870 1050 0 0 {name=l558 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3130 950 0 1 {name=l559 sig_type=std_logic lab=BL1_6}
C {lab_pin.sym} 3130 970 0 1 {name=l560 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3130 990 0 1 {name=l561 sig_type=std_logic lab=BL1B_6}
C {lab_pin.sym} 3130 1010 0 1 {name=l562 sig_type=std_logic lab=BL2B_6}
C {lab_pin.sym} 3130 1030 0 1 {name=l563 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3130 1050 0 1 {name=l564 sig_type=std_logic lab=BL2_6}
C {fm_tcam_cell.sym} 3500 1000 0 0 {name=xd5c7}
C {lab_pin.sym} 3370 950 0 0 {name=l565 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3370 970 0 0 {name=l566 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3370 990 0 0 {name=l567 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3370 1010 0 0 {name=l568 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3370 1030 0 0 {name=l569 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3370 1050 0 0 {name=l570 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3630 950 0 1 {name=l571 sig_type=std_logic lab=BL1_7}
C {lab_pin.sym} 3630 970 0 1 {name=l572 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3630 990 0 1 {name=l573 sig_type=std_logic lab=BL1B_7}
C {lab_pin.sym} 3630 1010 0 1 {name=l574 sig_type=std_logic lab=BL2B_7}
C {lab_pin.sym} 3630 1030 0 1 {name=l575 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3630 1050 0 1 {name=l576 sig_type=std_logic lab=BL2_7}
