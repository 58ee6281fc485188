v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {complement of d at dvdd} -60 -280 0 0 0.2 0.2 {}
T {long and weak, so the input pair wins} 180 -170 0 0 0.2 0.2 {}
T {gate sees only dvdd, about 70 times the latch PMOS in W/L} 180 150 0 0 0.2 0.2 {}
T {to win at ss, -40 C, dvdd 1.08 V, avdd 3.6 V} 180 170 0 0 0.2 0.2 {}
T {the latch node that falls is fast and the one that rises is slow, so the rising gate leads and both switches carry the segment at the crossing} 580 150 0 0 0.2 0.2 {}
T {output inverters on the vsw rail, so a switch gate never rises above vsw} 580 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=p1 lab=dvdd}
C {lab_pin.sym} -20 -200 0 0 {name=p2 lab=d}
C {lab_pin.sym} 20 -170 0 1 {name=p3 lab=db}
C {lab_pin.sym} 20 -200 0 1 {name=p4 lab=dvdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=p5 lab=db}
C {lab_pin.sym} -20 -100 0 0 {name=p6 lab=d}
C {lab_pin.sym} 20 -70 0 1 {name=p7 lab=vss}
C {lab_pin.sym} 20 -100 0 1 {name=p8 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -100 0 0 {name=MP1 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=p9 lab=avdd}
C {lab_pin.sym} 180 -100 0 0 {name=p10 lab=xb}
C {lab_pin.sym} 220 -70 0 1 {name=p11 lab=x}
C {lab_pin.sym} 220 -100 0 1 {name=p12 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -100 0 0 {name=MP2 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=p13 lab=avdd}
C {lab_pin.sym} 380 -100 0 0 {name=p14 lab=x}
C {lab_pin.sym} 420 -70 0 1 {name=p15 lab=xb}
C {lab_pin.sym} 420 -100 0 1 {name=p16 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 100 0 0 {name=MN1 l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=p17 lab=x}
C {lab_pin.sym} 180 100 0 0 {name=p18 lab=d}
C {lab_pin.sym} 220 130 0 1 {name=p19 lab=vss}
C {lab_pin.sym} 220 100 0 1 {name=p20 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 100 0 0 {name=MN2 l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=p21 lab=xb}
C {lab_pin.sym} 380 100 0 0 {name=p22 lab=db}
C {lab_pin.sym} 420 130 0 1 {name=p23 lab=vss}
C {lab_pin.sym} 420 100 0 1 {name=p24 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 100 0 0 {name=MA3 l=0.8u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=p33 lab=on}
C {lab_pin.sym} 580 100 0 0 {name=p34 lab=x}
C {lab_pin.sym} 620 130 0 1 {name=p35 lab=vss}
C {lab_pin.sym} 620 100 0 1 {name=p36 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 100 0 0 {name=MB3 l=0.8u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 1 {name=p49 lab=onb}
C {lab_pin.sym} 880 100 0 0 {name=p50 lab=xb}
C {lab_pin.sym} 920 130 0 1 {name=p51 lab=vss}
C {lab_pin.sym} 920 100 0 1 {name=p52 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -100 0 0 {name=MA2 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 1 {name=p29 lab=vsw}
C {lab_pin.sym} 580 -100 0 0 {name=p30 lab=x}
C {lab_pin.sym} 620 -70 0 1 {name=p31 lab=on}
C {lab_pin.sym} 620 -100 0 1 {name=p32 lab=vsw}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -100 0 0 {name=MB2 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -130 0 1 {name=p45 lab=vsw}
C {lab_pin.sym} 880 -100 0 0 {name=p46 lab=xb}
C {lab_pin.sym} 920 -70 0 1 {name=p47 lab=onb}
C {lab_pin.sym} 920 -100 0 1 {name=p48 lab=vsw}
C {iopin.sym} -300 -100 0 0 {name=p57 lab=d}
C {iopin.sym} -300 -80 0 0 {name=p58 lab=on}
C {iopin.sym} -300 -60 0 0 {name=p59 lab=onb}
C {iopin.sym} -300 -40 0 0 {name=p63 lab=vsw}
C {iopin.sym} -300 -20 0 0 {name=p60 lab=dvdd}
C {iopin.sym} -300 0 0 0 {name=p61 lab=avdd}
C {iopin.sym} -300 20 0 0 {name=p62 lab=vss}
