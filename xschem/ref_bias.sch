v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {5 fingers of the unit finger, 10 uA in gives 4 uA per unit} 70 290 0 0 0.2 0.2 {}
T {5 fingers of the unit cascode finger} 70 190 0 0 0.2 0.2 {}
T {plain unit copy of vbn, about 4 uA, so the bias loop has no zero-current state} 470 290 0 0 0.2 0.2 {}
T {mirror input} 470 90 0 0 0.2 0.2 {}
T {mirror output into the bias branch} 870 90 0 0 0.2 0.2 {}
T {replica of the unit cascode at the unit current} 870 190 0 0 0.2 0.2 {}
T {triode, holds M1 and M1R at 1.47 to 1.54 VDSat over the corners} 870 290 0 0 0.2 0.2 {}
T {clamps iref at 2.8 V (tt) to 3.1 V (ss_cold) while avdd is absent} 1270 90 0 0 0.2 0.2 {}
T {leakage 1.7 nA at ff_hot in operation} 1270 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=M1R l=5u w=37.5u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=M2R l=2u w=50u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 300 0 0 {name=M3 l=5u w=15u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 100 0 0 {name=M4 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 100 0 0 {name=M7 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 200 0 0 {name=M5 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 300 0 0 {name=M6 l=3.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 100 0 0 {name=MC1 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=MC2 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 300 0 0 {name=MC3 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=p1 lab=midr}
C {lab_pin.sym} -20 300 0 0 {name=p2 lab=vbn}
C {lab_pin.sym} 20 330 0 1 {name=p3 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=p4 lab=vss}
C {lab_pin.sym} 20 170 0 1 {name=p5 lab=iref}
C {lab_pin.sym} -20 200 0 0 {name=p6 lab=vcn}
C {lab_pin.sym} 20 230 0 1 {name=p7 lab=midr}
C {lab_pin.sym} 20 200 0 1 {name=p8 lab=vss}
C {lab_pin.sym} 420 270 0 1 {name=p9 lab=pg}
C {lab_pin.sym} 380 300 0 0 {name=p10 lab=vbn}
C {lab_pin.sym} 420 330 0 1 {name=p11 lab=vss}
C {lab_pin.sym} 420 300 0 1 {name=p12 lab=vss}
C {lab_pin.sym} 420 130 0 1 {name=p13 lab=pg}
C {lab_pin.sym} 380 100 0 0 {name=p14 lab=pg}
C {lab_pin.sym} 420 70 0 1 {name=p15 lab=avdd}
C {lab_pin.sym} 420 100 0 1 {name=p16 lab=avdd}
C {lab_pin.sym} 820 130 0 1 {name=p17 lab=vcn}
C {lab_pin.sym} 780 100 0 0 {name=p18 lab=pg}
C {lab_pin.sym} 820 70 0 1 {name=p19 lab=avdd}
C {lab_pin.sym} 820 100 0 1 {name=p20 lab=avdd}
C {lab_pin.sym} 820 170 0 1 {name=p21 lab=vcn}
C {lab_pin.sym} 780 200 0 0 {name=p22 lab=vcn}
C {lab_pin.sym} 820 230 0 1 {name=p23 lab=tri}
C {lab_pin.sym} 820 200 0 1 {name=p24 lab=vss}
C {lab_pin.sym} 820 270 0 1 {name=p25 lab=tri}
C {lab_pin.sym} 780 300 0 0 {name=p26 lab=vcn}
C {lab_pin.sym} 820 330 0 1 {name=p27 lab=vss}
C {lab_pin.sym} 820 300 0 1 {name=p28 lab=vss}
C {lab_pin.sym} 1220 70 0 1 {name=p29 lab=iref}
C {lab_pin.sym} 1180 100 0 0 {name=p30 lab=iref}
C {lab_pin.sym} 1220 130 0 1 {name=p31 lab=clamp1}
C {lab_pin.sym} 1220 100 0 1 {name=p32 lab=vss}
C {lab_pin.sym} 1220 170 0 1 {name=p33 lab=clamp1}
C {lab_pin.sym} 1180 200 0 0 {name=p34 lab=clamp1}
C {lab_pin.sym} 1220 230 0 1 {name=p35 lab=clamp2}
C {lab_pin.sym} 1220 200 0 1 {name=p36 lab=vss}
C {lab_pin.sym} 1220 270 0 1 {name=p37 lab=clamp2}
C {lab_pin.sym} 1180 300 0 0 {name=p38 lab=clamp2}
C {lab_pin.sym} 1220 330 0 1 {name=p39 lab=vss}
C {lab_pin.sym} 1220 300 0 1 {name=p40 lab=vss}
T {mirror output into the switch rail, twice M7} 1670 90 0 0 0.2 0.2 {}
T {replica of the steering switch at the current density of a 64 uA segment} 1670 190 0 0 0.2 0.2 {}
T {diode, sets the segment node level to about 0.8 V, above the 0.65 V the unit stack needs at ss, 125 C} 1670 290 0 0 0.2 0.2 {}
T {decouples vsw against the charge that the switch gates draw} 1970 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 100 0 0 {name=M8 l=4u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 70 0 1 {name=p47 lab=avdd}
C {lab_pin.sym} 1580 100 0 0 {name=p48 lab=pg}
C {lab_pin.sym} 1620 130 0 1 {name=p49 lab=vsw}
C {lab_pin.sym} 1620 100 0 1 {name=p50 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 200 0 0 {name=MS l=0.45u w=0.65u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=p51 lab=vsw}
C {lab_pin.sym} 1580 200 0 0 {name=p52 lab=vsw}
C {lab_pin.sym} 1620 230 0 1 {name=p53 lab=sr}
C {lab_pin.sym} 1620 200 0 1 {name=p54 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 300 0 0 {name=MD l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=p55 lab=sr}
C {lab_pin.sym} 1580 300 0 0 {name=p56 lab=sr}
C {lab_pin.sym} 1620 330 0 1 {name=p57 lab=vss}
C {lab_pin.sym} 1620 300 0 1 {name=p58 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1900 200 0 0 {name=CSW model=cap_cmim w=100u l=100u m=1 spiceprefix=X}
C {lab_pin.sym} 1900 170 0 1 {name=p59 lab=vsw}
C {lab_pin.sym} 1900 230 0 1 {name=p60 lab=vss}
C {iopin.sym} -300 -100 0 0 {name=p41 lab=iref}
C {iopin.sym} -300 -80 0 0 {name=p42 lab=vbn}
C {iopin.sym} -300 -60 0 0 {name=p43 lab=vcn}
C {iopin.sym} -300 -40 0 0 {name=p46 lab=vsw}
C {iopin.sym} -300 -20 0 0 {name=p44 lab=avdd}
C {iopin.sym} -300 0 0 0 {name=p45 lab=vss}
