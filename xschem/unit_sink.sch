v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {2 fingers of the 10.5u x 7u reference finger, 147 um2, twice the area of the 8-bit unit
to bring the unit sigma down by the square root of 2 for the 10-bit DNL.
W/L stays 3, so VDSat stays about 0.18 V at 4 uA} 60 90 0 0 0.2 0.2 {}
T {cascode, 2 fingers of 10u x 2u, VDSat about 0.13 V at 4 uA for output headroom} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=M1 l=7u w=21u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M2 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=p1 lab=d}
C {lab_pin.sym} -20 0 0 0 {name=p2 lab=vcn}
C {lab_pin.sym} 20 30 0 1 {name=p3 lab=mid}
C {lab_pin.sym} 20 0 0 1 {name=p4 lab=vss}
C {lab_pin.sym} 20 70 0 1 {name=p5 lab=mid}
C {lab_pin.sym} -20 100 0 0 {name=p6 lab=vbn}
C {lab_pin.sym} 20 130 0 1 {name=p7 lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=p8 lab=vss}
C {iopin.sym} -200 -100 0 0 {name=p9 lab=d}
C {iopin.sym} -200 -80 0 0 {name=p10 lab=vbn}
C {iopin.sym} -200 -60 0 0 {name=p11 lab=vcn}
C {iopin.sym} -200 -40 0 0 {name=p12 lab=vss}
