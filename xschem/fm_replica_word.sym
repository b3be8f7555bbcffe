v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -110 -980 110 -980 {}
L 4 -110 980 110 980 {}
L 4 -110 -980 -110 980 {}
L 4 110 -980 110 980 {}
B 5 -132.5 -942.5 -127.5 -937.5 {name=ML dir=inout}
L 4 -130 -940 -110 -940 {}
T {ML} -105 -946 0 0 0.2 0.2 {}
B 5 -132.5 -922.5 -127.5 -917.5 {name=MLRST dir=inout}
L 4 -130 -920 -110 -920 {}
T {MLRST} -105 -926 0 0 0.2 0.2 {}
B 5 -132.5 -902.5 -127.5 -897.5 {name=MLRST_B dir=inout}
L 4 -130 -900 -110 -900 {}
T {MLRST_B} -105 -906 0 0 0.2 0.2 {}
B 5 -132.5 -882.5 -127.5 -877.5 {name=EN_B dir=inout}
L 4 -130 -880 -110 -880 {}
T {EN_B} -105 -886 0 0 0.2 0.2 {}
B 5 -132.5 -862.5 -127.5 -857.5 {name=VBP dir=inout}
L 4 -130 -860 -110 -860 {}
T {VBP} -105 -866 0 0 0.2 0.2 {}
B 5 -132.5 -842.5 -127.5 -837.5 {name=PG_EN dir=inout}
L 4 -130 -840 -110 -840 {}
T {PG_EN} -105 -846 0 0 0.2 0.2 {}
B 5 127.5 -962.5 132.5 -957.5 {name=DMLSO dir=inout}
L 4 110 -960 130 -960 {}
T {DMLSO} 105 -966 0 1 0.2 0.2 {}
B 5 127.5 -942.5 132.5 -937.5 {name=BL1_0 dir=inout}
L 4 110 -940 130 -940 {}
T {BL1_0} 105 -946 0 1 0.2 0.2 {}
B 5 127.5 -922.5 132.5 -917.5 {name=SL1_0 dir=inout}
L 4 110 -920 130 -920 {}
T {SL1_0} 105 -926 0 1 0.2 0.2 {}
B 5 127.5 -902.5 132.5 -897.5 {name=BL1B_0 dir=inout}
L 4 110 -900 130 -900 {}
T {BL1B_0} 105 -906 0 1 0.2 0.2 {}
B 5 127.5 -882.5 132.5 -877.5 {name=BL2B_0 dir=inout}
L 4 110 -880 130 -880 {}
T {BL2B_0} 105 -886 0 1 0.2 0.2 {}
B 5 127.5 -862.5 132.5 -857.5 {name=SL2_0 dir=inout}
L 4 110 -860 130 -860 {}
T {SL2_0} 105 -866 0 1 0.2 0.2 {}
B 5 127.5 -842.5 132.5 -837.5 {name=BL2_0 dir=inout}
L 4 110 -840 130 -840 {}
T {BL2_0} 105 -846 0 1 0.2 0.2 {}
B 5 127.5 -822.5 132.5 -817.5 {name=BL1_1 dir=inout}
L 4 110 -820 130 -820 {}
T {BL1_1} 105 -826 0 1 0.2 0.2 {}
B 5 127.5 -802.5 132.5 -797.5 {name=SL1_1 dir=inout}
L 4 110 -800 130 -800 {}
T {SL1_1} 105 -806 0 1 0.2 0.2 {}
B 5 127.5 -782.5 132.5 -777.5 {name=BL1B_1 dir=inout}
L 4 110 -780 130 -780 {}
T {BL1B_1} 105 -786 0 1 0.2 0.2 {}
B 5 127.5 -762.5 132.5 -757.5 {name=BL2B_1 dir=inout}
L 4 110 -760 130 -760 {}
T {BL2B_1} 105 -766 0 1 0.2 0.2 {}
B 5 127.5 -742.5 132.5 -737.5 {name=SL2_1 dir=inout}
L 4 110 -740 130 -740 {}
T {SL2_1} 105 -746 0 1 0.2 0.2 {}
B 5 127.5 -722.5 132.5 -717.5 {name=BL2_1 dir=inout}
L 4 110 -720 130 -720 {}
T {BL2_1} 105 -726 0 1 0.2 0.2 {}
B 5 127.5 -702.5 132.5 -697.5 {name=BL1_2 dir=inout}
L 4 110 -700 130 -700 {}
T {BL1_2} 105 -706 0 1 0.2 0.2 {}
B 5 127.5 -682.5 132.5 -677.5 {name=SL1_2 dir=inout}
L 4 110 -680 130 -680 {}
T {SL1_2} 105 -686 0 1 0.2 0.2 {}
B 5 127.5 -662.5 132.5 -657.5 {name=BL1B_2 dir=inout}
L 4 110 -660 130 -660 {}
T {BL1B_2} 105 -666 0 1 0.2 0.2 {}
B 5 127.5 -642.5 132.5 -637.5 {name=BL2B_2 dir=inout}
L 4 110 -640 130 -640 {}
T {BL2B_2} 105 -646 0 1 0.2 0.2 {}
B 5 127.5 -622.5 132.5 -617.5 {name=SL2_2 dir=inout}
L 4 110 -620 130 -620 {}
T {SL2_2} 105 -626 0 1 0.2 0.2 {}
B 5 127.5 -602.5 132.5 -597.5 {name=BL2_2 dir=inout}
L 4 110 -600 130 -600 {}
T {BL2_2} 105 -606 0 1 0.2 0.2 {}
B 5 127.5 -582.5 132.5 -577.5 {name=BL1_3 dir=inout}
L 4 110 -580 130 -580 {}
T {BL1_3} 105 -586 0 1 0.2 0.2 {}
B 5 127.5 -562.5 132.5 -557.5 {name=SL1_3 dir=inout}
L 4 110 -560 130 -560 {}
T {SL1_3} 105 -566 0 1 0.2 0.2 {}
B 5 127.5 -542.5 132.5 -537.5 {name=BL1B_3 dir=inout}
L 4 110 -540 130 -540 {}
T {BL1B_3} 105 -546 0 1 0.2 0.2 {}
B 5 127.5 -522.5 132.5 -517.5 {name=BL2B_3 dir=inout}
L 4 110 -520 130 -520 {}
T {BL2B_3} 105 -526 0 1 0.2 0.2 {}
B 5 127.5 -502.5 132.5 -497.5 {name=SL2_3 dir=inout}
L 4 110 -500 130 -500 {}
T {SL2_3} 105 -506 0 1 0.2 0.2 {}
B 5 127.5 -482.5 132.5 -477.5 {name=BL2_3 dir=inout}
L 4 110 -480 130 -480 {}
T {BL2_3} 105 -486 0 1 0.2 0.2 {}
B 5 127.5 -462.5 132.5 -457.5 {name=BL1_4 dir=inout}
L 4 110 -460 130 -460 {}
T {BL1_4} 105 -466 0 1 0.2 0.2 {}
B 5 127.5 -442.5 132.5 -437.5 {name=SL1_4 dir=inout}
L 4 110 -440 130 -440 {}
T {SL1_4} 105 -446 0 1 0.2 0.2 {}
B 5 127.5 -422.5 132.5 -417.5 {name=BL1B_4 dir=inout}
L 4 110 -420 130 -420 {}
T {BL1B_4} 105 -426 0 1 0.2 0.2 {}
B 5 127.5 -402.5 132.5 -397.5 {name=BL2B_4 dir=inout}
L 4 110 -400 130 -400 {}
T {BL2B_4} 105 -406 0 1 0.2 0.2 {}
B 5 127.5 -382.5 132.5 -377.5 {name=SL2_4 dir=inout}
L 4 110 -380 130 -380 {}
T {SL2_4} 105 -386 0 1 0.2 0.2 {}
B 5 127.5 -362.5 132.5 -357.5 {name=BL2_4 dir=inout}
L 4 110 -360 130 -360 {}
T {BL2_4} 105 -366 0 1 0.2 0.2 {}
B 5 127.5 -342.5 132.5 -337.5 {name=BL1_5 dir=inout}
L 4 110 -340 130 -340 {}
T {BL1_5} 105 -346 0 1 0.2 0.2 {}
B 5 127.5 -322.5 132.5 -317.5 {name=SL1_5 dir=inout}
L 4 110 -320 130 -320 {}
T {SL1_5} 105 -326 0 1 0.2 0.2 {}
B 5 127.5 -302.5 132.5 -297.5 {name=BL1B_5 dir=inout}
L 4 110 -300 130 -300 {}
T {BL1B_5} 105 -306 0 1 0.2 0.2 {}
B 5 127.5 -282.5 132.5 -277.5 {name=BL2B_5 dir=inout}
L 4 110 -280 130 -280 {}
T {BL2B_5} 105 -286 0 1 0.2 0.2 {}
B 5 127.5 -262.5 132.5 -257.5 {name=SL2_5 dir=inout}
L 4 110 -260 130 -260 {}
T {SL2_5} 105 -266 0 1 0.2 0.2 {}
B 5 127.5 -242.5 132.5 -237.5 {name=BL2_5 dir=inout}
L 4 110 -240 130 -240 {}
T {BL2_5} 105 -246 0 1 0.2 0.2 {}
B 5 127.5 -222.5 132.5 -217.5 {name=BL1_6 dir=inout}
L 4 110 -220 130 -220 {}
T {BL1_6} 105 -226 0 1 0.2 0.2 {}
B 5 127.5 -202.5 132.5 -197.5 {name=SL1_6 dir=inout}
L 4 110 -200 130 -200 {}
T {SL1_6} 105 -206 0 1 0.2 0.2 {}
B 5 127.5 -182.5 132.5 -177.5 {name=BL1B_6 dir=inout}
L 4 110 -180 130 -180 {}
T {BL1B_6} 105 -186 0 1 0.2 0.2 {}
B 5 127.5 -162.5 132.5 -157.5 {name=BL2B_6 dir=inout}
L 4 110 -160 130 -160 {}
T {BL2B_6} 105 -166 0 1 0.2 0.2 {}
B 5 127.5 -142.5 132.5 -137.5 {name=SL2_6 dir=inout}
L 4 110 -140 130 -140 {}
T {SL2_6} 105 -146 0 1 0.2 0.2 {}
B 5 127.5 -122.5 132.5 -117.5 {name=BL2_6 dir=inout}
L 4 110 -120 130 -120 {}
T {BL2_6} 105 -126 0 1 0.2 0.2 {}
B 5 127.5 -102.5 132.5 -97.5 {name=BL1_7 dir=inout}
L 4 110 -100 130 -100 {}
T {BL1_7} 105 -106 0 1 0.2 0.2 {}
B 5 127.5 -82.5 132.5 -77.5 {name=SL1_7 dir=inout}
L 4 110 -80 130 -80 {}
T {SL1_7} 105 -86 0 1 0.2 0.2 {}
B 5 127.5 -62.5 132.5 -57.5 {name=BL1B_7 dir=inout}
L 4 110 -60 130 -60 {}
T {BL1B_7} 105 -66 0 1 0.2 0.2 {}
B 5 127.5 -42.5 132.5 -37.5 {name=BL2B_7 dir=inout}
L 4 110 -40 130 -40 {}
T {BL2B_7} 105 -46 0 1 0.2 0.2 {}
B 5 127.5 -22.5 132.5 -17.5 {name=SL2_7 dir=inout}
L 4 110 -20 130 -20 {}
T {SL2_7} 105 -26 0 1 0.2 0.2 {}
B 5 127.5 -2.5 132.5 2.5 {name=BL2_7 dir=inout}
L 4 110 0 130 0 {}
T {BL2_7} 105 -6 0 1 0.2 0.2 {}
B 5 127.5 17.5 132.5 22.5 {name=BL1_8 dir=inout}
L 4 110 20 130 20 {}
T {BL1_8} 105 14 0 1 0.2 0.2 {}
B 5 127.5 37.5 132.5 42.5 {name=SL1_8 dir=inout}
L 4 110 40 130 40 {}
T {SL1_8} 105 34 0 1 0.2 0.2 {}
B 5 127.5 57.5 132.5 62.5 {name=BL1B_8 dir=inout}
L 4 110 60 130 60 {}
T {BL1B_8} 105 54 0 1 0.2 0.2 {}
B 5 127.5 77.5 132.5 82.5 {name=BL2B_8 dir=inout}
L 4 110 80 130 80 {}
T {BL2B_8} 105 74 0 1 0.2 0.2 {}
B 5 127.5 97.5 132.5 102.5 {name=SL2_8 dir=inout}
L 4 110 100 130 100 {}
T {SL2_8} 105 94 0 1 0.2 0.2 {}
B 5 127.5 117.5 132.5 122.5 {name=BL2_8 dir=inout}
L 4 110 120 130 120 {}
T {BL2_8} 105 114 0 1 0.2 0.2 {}
B 5 127.5 137.5 132.5 142.5 {name=BL1_9 dir=inout}
L 4 110 140 130 140 {}
T {BL1_9} 105 134 0 1 0.2 0.2 {}
B 5 127.5 157.5 132.5 162.5 {name=SL1_9 dir=inout}
L 4 110 160 130 160 {}
T {SL1_9} 105 154 0 1 0.2 0.2 {}
B 5 127.5 177.5 132.5 182.5 {name=BL1B_9 dir=inout}
L 4 110 180 130 180 {}
T {BL1B_9} 105 174 0 1 0.2 0.2 {}
B 5 127.5 197.5 132.5 202.5 {name=BL2B_9 dir=inout}
L 4 110 200 130 200 {}
T {BL2B_9} 105 194 0 1 0.2 0.2 {}
B 5 127.5 217.5 132.5 222.5 {name=SL2_9 dir=inout}
L 4 110 220 130 220 {}
T {SL2_9} 105 214 0 1 0.2 0.2 {}
B 5 127.5 237.5 132.5 242.5 {name=BL2_9 dir=inout}
L 4 110 240 130 240 {}
T {BL2_9} 105 234 0 1 0.2 0.2 {}
B 5 127.5 257.5 132.5 262.5 {name=BL1_10 dir=inout}
L 4 110 260 130 260 {}
T {BL1_10} 105 254 0 1 0.2 0.2 {}
B 5 127.5 277.5 132.5 282.5 {name=SL1_10 dir=inout}
L 4 110 280 130 280 {}
T {SL1_10} 105 274 0 1 0.2 0.2 {}
B 5 127.5 297.5 132.5 302.5 {name=BL1B_10 dir=inout}
L 4 110 300 130 300 {}
T {BL1B_10} 105 294 0 1 0.2 0.2 {}
B 5 127.5 317.5 132.5 322.5 {name=BL2B_10 dir=inout}
L 4 110 320 130 320 {}
T {BL2B_10} 105 314 0 1 0.2 0.2 {}
B 5 127.5 337.5 132.5 342.5 {name=SL2_10 dir=inout}
L 4 110 340 130 340 {}
T {SL2_10} 105 334 0 1 0.2 0.2 {}
B 5 127.5 357.5 132.5 362.5 {name=BL2_10 dir=inout}
L 4 110 360 130 360 {}
T {BL2_10} 105 354 0 1 0.2 0.2 {}
B 5 127.5 377.5 132.5 382.5 {name=BL1_11 dir=inout}
L 4 110 380 130 380 {}
T {BL1_11} 105 374 0 1 0.2 0.2 {}
B 5 127.5 397.5 132.5 402.5 {name=SL1_11 dir=inout}
L 4 110 400 130 400 {}
T {SL1_11} 105 394 0 1 0.2 0.2 {}
B 5 127.5 417.5 132.5 422.5 {name=BL1B_11 dir=inout}
L 4 110 420 130 420 {}
T {BL1B_11} 105 414 0 1 0.2 0.2 {}
B 5 127.5 437.5 132.5 442.5 {name=BL2B_11 dir=inout}
L 4 110 440 130 440 {}
T {BL2B_11} 105 434 0 1 0.2 0.2 {}
B 5 127.5 457.5 132.5 462.5 {name=SL2_11 dir=inout}
L 4 110 460 130 460 {}
T {SL2_11} 105 454 0 1 0.2 0.2 {}
B 5 127.5 477.5 132.5 482.5 {name=BL2_11 dir=inout}
L 4 110 480 130 480 {}
T {BL2_11} 105 474 0 1 0.2 0.2 {}
B 5 127.5 497.5 132.5 502.5 {name=BL1_12 dir=inout}
L 4 110 500 130 500 {}
T {BL1_12} 105 494 0 1 0.2 0.2 {}
B 5 127.5 517.5 132.5 522.5 {name=SL1_12 dir=inout}
L 4 110 520 130 520 {}
T {SL1_12} 105 514 0 1 0.2 0.2 {}
B 5 127.5 537.5 132.5 542.5 {name=BL1B_12 dir=inout}
L 4 110 540 130 540 {}
T {BL1B_12} 105 534 0 1 0.2 0.2 {}
B 5 127.5 557.5 132.5 562.5 {name=BL2B_12 dir=inout}
L 4 110 560 130 560 {}
T {BL2B_12} 105 554 0 1 0.2 0.2 {}
B 5 127.5 577.5 132.5 582.5 {name=SL2_12 dir=inout}
L 4 110 580 130 580 {}
T {SL2_12} 105 574 0 1 0.2 0.2 {}
B 5 127.5 597.5 132.5 602.5 {name=BL2_12 dir=inout}
L 4 110 600 130 600 {}
T {BL2_12} 105 594 0 1 0.2 0.2 {}
B 5 127.5 617.5 132.5 622.5 {name=BL1_13 dir=inout}
L 4 110 620 130 620 {}
T {BL1_13} 105 614 0 1 0.2 0.2 {}
B 5 127.5 637.5 132.5 642.5 {name=SL1_13 dir=inout}
L 4 110 640 130 640 {}
T {SL1_13} 105 634 0 1 0.2 0.2 {}
B 5 127.5 657.5 132.5 662.5 {name=BL1B_13 dir=inout}
L 4 110 660 130 660 {}
T {BL1B_13} 105 654 0 1 0.2 0.2 {}
B 5 127.5 677.5 132.5 682.5 {name=BL2B_13 dir=inout}
L 4 110 680 130 680 {}
T {BL2B_13} 105 674 0 1 0.2 0.2 {}
B 5 127.5 697.5 132.5 702.5 {name=SL2_13 dir=inout}
L 4 110 700 130 700 {}
T {SL2_13} 105 694 0 1 0.2 0.2 {}
B 5 127.5 717.5 132.5 722.5 {name=BL2_13 dir=inout}
L 4 110 720 130 720 {}
T {BL2_13} 105 714 0 1 0.2 0.2 {}
B 5 127.5 737.5 132.5 742.5 {name=BL1_14 dir=inout}
L 4 110 740 130 740 {}
T {BL1_14} 105 734 0 1 0.2 0.2 {}
B 5 127.5 757.5 132.5 762.5 {name=SL1_14 dir=inout}
L 4 110 760 130 760 {}
T {SL1_14} 105 754 0 1 0.2 0.2 {}
B 5 127.5 777.5 132.5 782.5 {name=BL1B_14 dir=inout}
L 4 110 780 130 780 {}
T {BL1B_14} 105 774 0 1 0.2 0.2 {}
B 5 127.5 797.5 132.5 802.5 {name=BL2B_14 dir=inout}
L 4 110 800 130 800 {}
T {BL2B_14} 105 794 0 1 0.2 0.2 {}
B 5 127.5 817.5 132.5 822.5 {name=SL2_14 dir=inout}
L 4 110 820 130 820 {}
T {SL2_14} 105 814 0 1 0.2 0.2 {}
B 5 127.5 837.5 132.5 842.5 {name=BL2_14 dir=inout}
L 4 110 840 130 840 {}
T {BL2_14} 105 834 0 1 0.2 0.2 {}
B 5 127.5 857.5 132.5 862.5 {name=BL1_15 dir=inout}
L 4 110 860 130 860 {}
T {BL1_15} 105 854 0 1 0.2 0.2 {}
B 5 127.5 877.5 132.5 882.5 {name=SL1_15 dir=inout}
L 4 110 880 130 880 {}
T {SL1_15} 105 874 0 1 0.2 0.2 {}
B 5 127.5 897.5 132.5 902.5 {name=BL1B_15 dir=inout}
L 4 110 900 130 900 {}
T {BL1B_15} 105 894 0 1 0.2 0.2 {}
B 5 127.5 917.5 132.5 922.5 {name=BL2B_15 dir=inout}
L 4 110 920 130 920 {}
T {BL2B_15} 105 914 0 1 0.2 0.2 {}
B 5 127.5 937.5 132.5 942.5 {name=SL2_15 dir=inout}
L 4 110 940 130 940 {}
T {SL2_15} 105 934 0 1 0.2 0.2 {}
B 5 127.5 957.5 132.5 962.5 {name=BL2_15 dir=inout}
L 4 110 960 130 960 {}
T {BL2_15} 105 954 0 1 0.2 0.2 {}
B 5 -132.5 -822.5 -127.5 -817.5 {name=VDDP dir=inout}
L 4 -130 -820 -110 -820 {}
T {VDDP} -105 -826 0 0 0.2 0.2 {}
B 5 -132.5 -802.5 -127.5 -797.5 {name=VDD dir=inout}
L 4 -130 -800 -110 -800 {}
T {VDD} -105 -806 0 0 0.2 0.2 {}
B 5 -132.5 -782.5 -127.5 -777.5 {name=VSS dir=inout}
L 4 -130 -780 -110 -780 {}
T {VSS} -105 -786 0 0 0.2 0.2 {}
B 5 -132.5 -762.5 -127.5 -757.5 {name=DSN dir=inout}
L 4 -130 -760 -110 -760 {}
T {DSN} -105 -766 0 0 0.2 0.2 {}
T {@symname} -100 985 0 0 0.3 0.3 {}
T {@name} -110 -1005 0 0 0.2 0.2 {}
