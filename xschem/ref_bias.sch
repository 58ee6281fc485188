v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {5 fingers of the unit finger, 10 uA in gives 4 uA per unit} 70 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1R l=7u w=52.5u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=p1 lab=midr}
C {lab_pin.sym} -20 0 0 0 {name=p2 lab=vbn}
C {lab_pin.sym} 20 30 0 1 {name=p3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=p4 lab=vss}
T {5 fingers of the unit cascode finger} 470 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=M2R l=2u w=50u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=p5 lab=iref}
C {lab_pin.sym} 380 0 0 0 {name=p6 lab=vcn}
C {lab_pin.sym} 420 30 0 1 {name=p7 lab=midr}
C {lab_pin.sym} 420 0 0 1 {name=p8 lab=vss}
T {clamps iref near 2.8 V while avdd is absent} 870 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MC1 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=p9 lab=iref}
C {lab_pin.sym} 780 0 0 0 {name=p10 lab=iref}
C {lab_pin.sym} 820 30 0 1 {name=p11 lab=clamp1}
C {lab_pin.sym} 820 0 0 1 {name=p12 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MC2 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=p13 lab=clamp1}
C {lab_pin.sym} 1180 0 0 0 {name=p14 lab=clamp1}
C {lab_pin.sym} 1220 30 0 1 {name=p15 lab=clamp2}
C {lab_pin.sym} 1220 0 0 1 {name=p16 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=MC3 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=p17 lab=clamp2}
C {lab_pin.sym} 1580 0 0 0 {name=p18 lab=clamp2}
C {lab_pin.sym} 1620 30 0 1 {name=p19 lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=p20 lab=vss}
T {copy of vbn, two units, 8 uA into the bias mirror} 2070 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 0 0 0 {name=M3 l=7u w=42u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=p21 lab=pg}
C {lab_pin.sym} 1980 0 0 0 {name=p22 lab=vbn}
C {lab_pin.sym} 2020 30 0 1 {name=p23 lab=vss}
C {lab_pin.sym} 2020 0 0 1 {name=p24 lab=vss}
T {mirror input} 70 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=M4 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=p25 lab=avdd}
C {lab_pin.sym} -20 300 0 0 {name=p26 lab=pg}
C {lab_pin.sym} 20 330 0 1 {name=p27 lab=pg}
C {lab_pin.sym} 20 300 0 1 {name=p28 lab=avdd}
T {keep-alive, 1.3 to 3.4 uA, so vcn comes up before vbn} 470 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 300 0 0 {name=MKA l=40u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=p29 lab=pg}
C {lab_pin.sym} 380 300 0 0 {name=p30 lab=avdd}
C {lab_pin.sym} 420 330 0 1 {name=p31 lab=vss}
C {lab_pin.sym} 420 300 0 1 {name=p32 lab=vss}
T {start current while stu2 is high} 870 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 300 0 0 {name=MSS l=4u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=p33 lab=pg}
C {lab_pin.sym} 780 300 0 0 {name=p34 lab=stu2}
C {lab_pin.sym} 820 330 0 1 {name=p35 lab=vss}
C {lab_pin.sym} 820 300 0 1 {name=p36 lab=vss}
T {three times the mirror input, 32 uA, so vcn settles with a time constant under 0.7 us} 1270 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 300 0 0 {name=M7 l=4u w=12u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=p37 lab=avdd}
C {lab_pin.sym} 1180 300 0 0 {name=p38 lab=pg}
C {lab_pin.sym} 1220 330 0 1 {name=p39 lab=vcn}
C {lab_pin.sym} 1220 300 0 1 {name=p40 lab=avdd}
T {replica of the unit cascode at the unit current density} 1670 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 300 0 0 {name=M5 l=2u w=156u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=p41 lab=vcn}
C {lab_pin.sym} 1580 300 0 0 {name=p42 lab=vcn}
C {lab_pin.sym} 1620 330 0 1 {name=p43 lab=tri}
C {lab_pin.sym} 1620 300 0 1 {name=p44 lab=vss}
T {triode, holds M1 and M1R near 1.5 VDSat} 2070 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 300 0 0 {name=M6 l=3.5u w=15.6u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=p45 lab=tri}
C {lab_pin.sym} 1980 300 0 0 {name=p46 lab=vcn}
C {lab_pin.sym} 2020 330 0 1 {name=p47 lab=vss}
C {lab_pin.sym} 2020 300 0 1 {name=p48 lab=vss}
T {MOS capacitors, 72 pF on vcn against the kick of the segment nodes} 70 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=CCN0 l=30u w=150u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=p49 lab=vss}
C {lab_pin.sym} -20 600 0 0 {name=p50 lab=vcn}
C {lab_pin.sym} 20 630 0 1 {name=p51 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=p52 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 600 0 0 {name=CCN1 l=30u w=150u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=p53 lab=vss}
C {lab_pin.sym} 380 600 0 0 {name=p54 lab=vcn}
C {lab_pin.sym} 420 630 0 1 {name=p55 lab=vss}
C {lab_pin.sym} 420 600 0 1 {name=p56 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 600 0 0 {name=CCN2 l=30u w=150u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=p57 lab=vss}
C {lab_pin.sym} 780 600 0 0 {name=p58 lab=vcn}
C {lab_pin.sym} 820 630 0 1 {name=p59 lab=vss}
C {lab_pin.sym} 820 600 0 1 {name=p60 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 600 0 0 {name=CCN3 l=30u w=150u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=p61 lab=vss}
C {lab_pin.sym} 1180 600 0 0 {name=p62 lab=vcn}
C {lab_pin.sym} 1220 630 0 1 {name=p63 lab=vss}
C {lab_pin.sym} 1220 600 0 1 {name=p64 lab=vss}
T {stu is high until vcn passes about 0.6 V with dvdd present} 1670 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 600 0 0 {name=MU1 l=40u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=p65 lab=avdd}
C {lab_pin.sym} 1580 600 0 0 {name=p66 lab=vss}
C {lab_pin.sym} 1620 630 0 1 {name=p67 lab=stu}
C {lab_pin.sym} 1620 600 0 1 {name=p68 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 600 0 0 {name=MU2 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=p69 lab=stu}
C {lab_pin.sym} 1980 600 0 0 {name=p70 lab=vcn}
C {lab_pin.sym} 2020 630 0 1 {name=p71 lab=ready}
C {lab_pin.sym} 2020 600 0 1 {name=p72 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 900 0 0 {name=MU3 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=p73 lab=ready}
C {lab_pin.sym} -20 900 0 0 {name=p74 lab=dvdd}
C {lab_pin.sym} 20 930 0 1 {name=p75 lab=vss}
C {lab_pin.sym} 20 900 0 1 {name=p76 lab=vss}
T {holds the gate line at 0 V while stu is high, so it starts again under a settled vcn} 470 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 900 0 0 {name=MPD l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=p77 lab=iref}
C {lab_pin.sym} 380 900 0 0 {name=p78 lab=stu}
C {lab_pin.sym} 420 930 0 1 {name=p79 lab=vss}
C {lab_pin.sym} 420 900 0 1 {name=p80 lab=vss}
T {keeps midr defined while M1R and M2R are both off} 870 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 900 0 0 {name=MPM l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=p81 lab=midr}
C {lab_pin.sym} 780 900 0 0 {name=p82 lab=stu}
C {lab_pin.sym} 820 930 0 1 {name=p83 lab=vss}
C {lab_pin.sym} 820 900 0 1 {name=p84 lab=vss}
T {stu2 trips 0.13 to 0.2 V below the final vcn} 1270 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 900 0 0 {name=MU4 l=40u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=p85 lab=avdd}
C {lab_pin.sym} 1180 900 0 0 {name=p86 lab=vss}
C {lab_pin.sym} 1220 930 0 1 {name=p87 lab=stu2}
C {lab_pin.sym} 1220 900 0 1 {name=p88 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 900 0 0 {name=MU5 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 870 0 1 {name=p89 lab=stu2}
C {lab_pin.sym} 1580 900 0 0 {name=p90 lab=vcn}
C {lab_pin.sym} 1620 930 0 1 {name=p91 lab=vss}
C {lab_pin.sym} 1620 900 0 1 {name=p92 lab=vss}
T {four times its own copy of vbn, so the follower's share is a fixed part of the unit current with no keep-alive in it} 2070 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 900 0 0 {name=M8 l=4u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 870 0 1 {name=p93 lab=avdd}
C {lab_pin.sym} 1980 900 0 0 {name=p94 lab=pgb}
C {lab_pin.sym} 2020 930 0 1 {name=p95 lab=vsw}
C {lab_pin.sym} 2020 900 0 1 {name=p96 lab=avdd}
T {replica of the steering switch at the segment current density} 70 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=MS l=1u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=p97 lab=vsw}
C {lab_pin.sym} -20 1200 0 0 {name=p98 lab=vsw}
C {lab_pin.sym} 20 1230 0 1 {name=p99 lab=sref}
C {lab_pin.sym} 20 1200 0 1 {name=p100 lab=vss}
T {LV follower, sets the segment node level to vcn less one LV Vgs, 0.55 to 0.6 V} 470 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=MF l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=p101 lab=dvdd}
C {lab_pin.sym} 380 1200 0 0 {name=p102 lab=vcn}
C {lab_pin.sym} 420 1230 0 1 {name=p103 lab=sref}
C {lab_pin.sym} 420 1200 0 1 {name=p104 lab=vss}
T {ten units of sink under the replica, more than M8 gives} 870 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1200 0 0 {name=M9 l=7u w=210u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=p105 lab=sref}
C {lab_pin.sym} 780 1200 0 0 {name=p106 lab=vbn}
C {lab_pin.sym} 820 1230 0 1 {name=p107 lab=vss}
C {lab_pin.sym} 820 1200 0 1 {name=p108 lab=vss}
T {four MIM devices of 75 um by 75 um, 34 pF on the switch rail} 1270 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1200 0 0 {name=CSW0 model=cap_cmim w=75u l=75u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 1 {name=p109 lab=vsw}
C {lab_pin.sym} 1200 1230 0 1 {name=p110 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1600 1200 0 0 {name=CSW1 model=cap_cmim w=75u l=75u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1170 0 1 {name=p111 lab=vsw}
C {lab_pin.sym} 1600 1230 0 1 {name=p112 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2000 1200 0 0 {name=CSW2 model=cap_cmim w=75u l=75u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 1170 0 1 {name=p113 lab=vsw}
C {lab_pin.sym} 2000 1230 0 1 {name=p114 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 1500 0 0 {name=CSW3 model=cap_cmim w=75u l=75u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1470 0 1 {name=p115 lab=vsw}
C {lab_pin.sym} 0 1530 0 1 {name=p116 lab=vss}
C {iopin.sym} -300 -100 0 0 {name=p117 lab=iref}
C {iopin.sym} -300 -80 0 0 {name=p118 lab=vbn}
C {iopin.sym} -300 -60 0 0 {name=p119 lab=vcn}
C {iopin.sym} -300 -40 0 0 {name=p120 lab=vsw}
C {iopin.sym} -300 -20 0 0 {name=p121 lab=avdd}
C {iopin.sym} -300 0 0 0 {name=p122 lab=dvdd}
C {iopin.sym} -300 20 0 0 {name=p123 lab=vss}
T {range switch, on in the low range; 7.5 uA there, so its drop of millivolts sits outside the matched stack} 470 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1500 0 0 {name=MRS l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1470 0 1 {name=p124 lab=iref}
C {lab_pin.sym} 380 1500 0 0 {name=p125 lab=rngh}
C {lab_pin.sym} 420 1530 0 1 {name=p126 lab=dl}
C {lab_pin.sym} 420 1500 0 1 {name=p127 lab=vss}
T {15 more fingers of the unit cascode finger, on a midpoint of their own, so the five of M2R keep theirs} 870 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1500 0 0 {name=M2RL l=2u w=150u ng=15 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1470 0 1 {name=p128 lab=dl}
C {lab_pin.sym} 780 1500 0 0 {name=p129 lab=vcn}
C {lab_pin.sym} 820 1530 0 1 {name=p130 lab=midrl}
C {lab_pin.sym} 820 1500 0 1 {name=p131 lab=vss}
T {15 more fingers of the unit finger: with M1R, 20 fingers take 10 uA, 1 uA per unit in the low range} 1270 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1500 0 0 {name=M1RL l=7u w=157.5u ng=15 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 1 {name=p132 lab=midrl}
C {lab_pin.sym} 1180 1500 0 0 {name=p133 lab=vbn}
C {lab_pin.sym} 1220 1530 0 1 {name=p134 lab=vss}
C {lab_pin.sym} 1220 1500 0 1 {name=p135 lab=vss}
T {keeps midrl defined while the gate line is held} 1670 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1500 0 0 {name=MPML l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1470 0 1 {name=p136 lab=midrl}
C {lab_pin.sym} 1580 1500 0 0 {name=p137 lab=stu}
C {lab_pin.sym} 1620 1530 0 1 {name=p138 lab=vss}
C {lab_pin.sym} 1620 1500 0 1 {name=p139 lab=vss}
T {ten more units of current under the replica in the low range, where M9 alone leaves MF 2 uA; M9's W/L at 4 um long, a third of the gate area on vbn} 2070 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1500 0 0 {name=M9L l=4u w=120u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1470 0 1 {name=p140 lab=d9l}
C {lab_pin.sym} 1980 1500 0 0 {name=p141 lab=vbn}
C {lab_pin.sym} 2020 1530 0 1 {name=p142 lab=vss}
C {lab_pin.sym} 2020 1500 0 1 {name=p143 lab=vss}
T {joins M9L in the low range} 70 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1800 0 0 {name=MFS l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=p144 lab=sref}
C {lab_pin.sym} -20 1800 0 0 {name=p145 lab=rngh}
C {lab_pin.sym} 20 1830 0 1 {name=p146 lab=d9l}
C {lab_pin.sym} 20 1800 0 1 {name=p147 lab=vss}
T {complement of the range line at dvdd} 470 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1800 0 0 {name=MRI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1770 0 1 {name=p148 lab=dvdd}
C {lab_pin.sym} 380 1800 0 0 {name=p149 lab=rng}
C {lab_pin.sym} 420 1830 0 1 {name=p150 lab=rngb}
C {lab_pin.sym} 420 1800 0 1 {name=p151 lab=dvdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1800 0 0 {name=MRI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1770 0 1 {name=p152 lab=rngb}
C {lab_pin.sym} 780 1800 0 0 {name=p153 lab=rng}
C {lab_pin.sym} 820 1830 0 1 {name=p154 lab=vss}
C {lab_pin.sym} 820 1800 0 1 {name=p155 lab=vss}
T {level shifter to avdd: gates see only dvdd, 30 times the latch PMOS in W/L, to win at ss, -40 C, dvdd 1.08 V} 1270 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1800 0 0 {name=MRN1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 1 {name=p156 lab=rngx}
C {lab_pin.sym} 1180 1800 0 0 {name=p157 lab=rng}
C {lab_pin.sym} 1220 1830 0 1 {name=p158 lab=vss}
C {lab_pin.sym} 1220 1800 0 1 {name=p159 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1800 0 0 {name=MRN2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1770 0 1 {name=p160 lab=rngh}
C {lab_pin.sym} 1580 1800 0 0 {name=p161 lab=rngb}
C {lab_pin.sym} 1620 1830 0 1 {name=p162 lab=vss}
C {lab_pin.sym} 1620 1800 0 1 {name=p163 lab=vss}
T {long and weak latch PMOS} 2070 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1800 0 0 {name=MRP1 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1770 0 1 {name=p164 lab=avdd}
C {lab_pin.sym} 1980 1800 0 0 {name=p165 lab=rngh}
C {lab_pin.sym} 2020 1830 0 1 {name=p166 lab=rngx}
C {lab_pin.sym} 2020 1800 0 1 {name=p167 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2100 0 0 {name=MRP2 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2070 0 1 {name=p168 lab=avdd}
C {lab_pin.sym} -20 2100 0 0 {name=p169 lab=rngx}
C {lab_pin.sym} 20 2130 0 1 {name=p170 lab=rngh}
C {lab_pin.sym} 20 2100 0 1 {name=p171 lab=avdd}
T {holds stu2 low once it has fallen, so a lower vcn in the low range or a kick cannot bring the start current back} 470 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2100 0 0 {name=MU6 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2070 0 1 {name=p172 lab=stu2}
C {lab_pin.sym} 380 2100 0 0 {name=p173 lab=stl}
C {lab_pin.sym} 420 2130 0 1 {name=p174 lab=vss}
C {lab_pin.sym} 420 2100 0 1 {name=p175 lab=vss}
T {inverter of stu2 into the latch; long, so MU9 overrides it with a few uA} 870 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 2100 0 0 {name=MU7 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2070 0 1 {name=p176 lab=avdd}
C {lab_pin.sym} 780 2100 0 0 {name=p177 lab=stu2}
C {lab_pin.sym} 820 2130 0 1 {name=p178 lab=stl}
C {lab_pin.sym} 820 2100 0 1 {name=p179 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2100 0 0 {name=MU8 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2070 0 1 {name=p180 lab=stl}
C {lab_pin.sym} 1180 2100 0 0 {name=p181 lab=stu2}
C {lab_pin.sym} 1220 2130 0 1 {name=p182 lab=vss}
C {lab_pin.sym} 1220 2100 0 1 {name=p183 lab=vss}
T {only stu clears the latch, so it opens again at each start} 1670 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 2100 0 0 {name=MU9 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2070 0 1 {name=p184 lab=stl}
C {lab_pin.sym} 1580 2100 0 0 {name=p185 lab=stu}
C {lab_pin.sym} 1620 2130 0 1 {name=p186 lab=vss}
C {lab_pin.sym} 1620 2100 0 1 {name=p187 lab=vss}
C {iopin.sym} -300 40 0 0 {name=p200 lab=rng}
T {copy of vbn for the switch rail alone, two units; off while the gate line is held, so nothing reaches an absent dvdd} 2070 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 2100 0 0 {name=M3B l=7u w=42u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2070 0 1 {name=p188 lab=pgb}
C {lab_pin.sym} 1980 2100 0 0 {name=p189 lab=vbn}
C {lab_pin.sym} 2020 2130 0 1 {name=p190 lab=vss}
C {lab_pin.sym} 2020 2100 0 1 {name=p191 lab=vss}
T {mirror input of the switch rail, as M4} 70 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2400 0 0 {name=M4B l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=p192 lab=avdd}
C {lab_pin.sym} -20 2400 0 0 {name=p193 lab=pgb}
C {lab_pin.sym} 20 2430 0 1 {name=p194 lab=pgb}
C {lab_pin.sym} 20 2400 0 1 {name=p195 lab=avdd}
T {gate-line sense, four units of current at half the unit length: pulls vq down once vbn passes about a third of the low range's level} 470 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2400 0 0 {name=MV1 l=3.5u w=42u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2370 0 1 {name=p196 lab=vq}
C {lab_pin.sym} 380 2400 0 0 {name=p197 lab=vbn}
C {lab_pin.sym} 420 2430 0 1 {name=p198 lab=vss}
C {lab_pin.sym} 420 2400 0 1 {name=p199 lab=vss}
T {long and weak pull-up of vq, about 1 uA} 870 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 2400 0 0 {name=MV2 l=80u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2370 0 1 {name=p200 lab=avdd}
C {lab_pin.sym} 780 2400 0 0 {name=p201 lab=vss}
C {lab_pin.sym} 820 2430 0 1 {name=p202 lab=vq}
C {lab_pin.sym} 820 2400 0 1 {name=p203 lab=avdd}
T {start current of the switch rail while the gate line is low, so the segment nodes stand before any unit conducts} 1270 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2400 0 0 {name=MKB l=20u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 1 {name=p204 lab=pgb}
C {lab_pin.sym} 1180 2400 0 0 {name=p205 lab=vq}
C {lab_pin.sym} 1220 2430 0 1 {name=p206 lab=kb}
C {lab_pin.sym} 1220 2400 0 1 {name=p207 lab=vss}
T {only with dvdd present, so nothing reaches it while it is absent; wide for 0.2 V of overdrive at ss, -40 C} 1670 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 2400 0 0 {name=MKS l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2370 0 1 {name=p208 lab=kb}
C {lab_pin.sym} 1580 2400 0 0 {name=p209 lab=dvdd}
C {lab_pin.sym} 1620 2430 0 1 {name=p210 lab=vss}
C {lab_pin.sym} 1620 2400 0 1 {name=p211 lab=vss}
T {return of the start current: while vq is high it sinks more than M8 passes, MF giving the rest, so sref stays below 0.5 V and vsw one MS Vgs above it whether or not the gate line comes up; at 0.6 um wide an operating point of the model bench failed gmin and source stepping} 70 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2700 0 0 {name=MKR l=2u w=0.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2670 0 1 {name=p212 lab=sref}
C {lab_pin.sym} -20 2700 0 0 {name=p213 lab=vq}
C {lab_pin.sym} 20 2730 0 1 {name=p214 lab=vss}
C {lab_pin.sym} 20 2700 0 1 {name=p215 lab=vss}
