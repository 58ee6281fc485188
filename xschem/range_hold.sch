v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {input inverter, drives the RC} 70 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=p1 lab=dvdd}
C {lab_pin.sym} -20 0 0 0 {name=p2 lab=rng}
C {lab_pin.sym} 20 30 0 1 {name=p3 lab=rngb}
C {lab_pin.sym} 20 0 0 1 {name=p4 lab=dvdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=p5 lab=rngb}
C {lab_pin.sym} 380 0 0 0 {name=p6 lab=rng}
C {lab_pin.sym} 420 30 0 1 {name=p7 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=p8 lab=vss}
T {first inverter on the slow node; long, so its crossing current stays small} 70 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MA1 l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=p9 lab=dvdd}
C {lab_pin.sym} -20 600 0 0 {name=p10 lab=rc}
C {lab_pin.sym} 20 630 0 1 {name=p11 lab=ax}
C {lab_pin.sym} 20 600 0 1 {name=p12 lab=dvdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MA2 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=p13 lab=ax}
C {lab_pin.sym} 380 600 0 0 {name=p14 lab=rc}
C {lab_pin.sym} 420 630 0 1 {name=p15 lab=vss}
C {lab_pin.sym} 420 600 0 1 {name=p16 lab=vss}
T {second inverter, a sharp edge} 870 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=p17 lab=dvdd}
C {lab_pin.sym} 780 600 0 0 {name=p18 lab=ax}
C {lab_pin.sym} 820 630 0 1 {name=p19 lab=ackb}
C {lab_pin.sym} 820 600 0 1 {name=p20 lab=dvdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MB2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=p21 lab=ackb}
C {lab_pin.sym} 1180 600 0 0 {name=p22 lab=ax}
C {lab_pin.sym} 1220 630 0 1 {name=p23 lab=vss}
C {lab_pin.sym} 1220 600 0 1 {name=p24 lab=vss}
T {output inverter, ack follows rng} 1670 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=MC1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=p25 lab=dvdd}
C {lab_pin.sym} 1580 600 0 0 {name=p26 lab=ackb}
C {lab_pin.sym} 1620 630 0 1 {name=p27 lab=ack}
C {lab_pin.sym} 1620 600 0 1 {name=p28 lab=dvdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=MC2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=p29 lab=ack}
C {lab_pin.sym} 1980 600 0 0 {name=p30 lab=ackb}
C {lab_pin.sym} 2020 630 0 1 {name=p31 lab=vss}
C {lab_pin.sym} 2020 600 0 1 {name=p32 lab=vss}
T {RC of the hold, about 3 Mohm of rhigh and 2.4 pF: ack comes 4.4 us late at ff_hot, after the gate line has moved, and at most 11.5 us at ss_cold} 870 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 800 300 0 0 {name=RH w=0.5e-6 l=1000e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 270 0 1 {name=p40 lab=rngb}
C {lab_pin.sym} 800 330 0 1 {name=p41 lab=rc}
C {sg13g2_pr/cap_cmim.sym} 1200 300 0 0 {name=CH model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 270 0 1 {name=p42 lab=rc}
C {lab_pin.sym} 1200 330 0 1 {name=p43 lab=vss}
C {iopin.sym} -300 -100 0 0 {name=p50 lab=rng}
C {iopin.sym} -300 -80 0 0 {name=p51 lab=ack}
C {iopin.sym} -300 -60 0 0 {name=p54 lab=rst_n}
C {iopin.sym} -300 -40 0 0 {name=p55 lab=vbn}
C {iopin.sym} -300 -20 0 0 {name=p52 lab=dvdd}
C {iopin.sym} -300 0 0 0 {name=p53 lab=vss}
T {reset sets the node to the state of the 1.02 mA range, so ack equals rng from power-up} 1670 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 300 0 0 {name=MR l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=p60 lab=dvdd}
C {lab_pin.sym} 1580 300 0 0 {name=p61 lab=rst_n}
C {lab_pin.sym} 1620 330 0 1 {name=p62 lab=rc}
C {lab_pin.sym} 1620 300 0 1 {name=p63 lab=dvdd}
