v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {with its gate at vsw a 64 uA segment keeps 0.66 V on its node at out 0.8 V, ss, 125 C} -120 80 0 0 0.2 0.2 {}
T {same size as M1 so either side carries the segment} 80 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=0.45u w=5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=M2 l=0.45u w=5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=p1 lab=out}
C {lab_pin.sym} -20 0 0 0 {name=p2 lab=on}
C {lab_pin.sym} 20 30 0 1 {name=p3 lab=seg}
C {lab_pin.sym} 20 0 0 1 {name=p4 lab=vss}
C {lab_pin.sym} 220 -30 0 1 {name=p5 lab=dump}
C {lab_pin.sym} 180 0 0 0 {name=p6 lab=onb}
C {lab_pin.sym} 220 30 0 1 {name=p7 lab=seg}
C {lab_pin.sym} 220 0 0 1 {name=p8 lab=vss}
C {iopin.sym} -200 -100 0 0 {name=p9 lab=seg}
C {iopin.sym} -200 -80 0 0 {name=p10 lab=out}
C {iopin.sym} -200 -60 0 0 {name=p11 lab=dump}
C {iopin.sym} -200 -40 0 0 {name=p12 lab=on}
C {iopin.sym} -200 -20 0 0 {name=p13 lab=onb}
C {iopin.sym} -200 0 0 0 {name=p14 lab=vss}
