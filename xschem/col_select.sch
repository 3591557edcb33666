v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Column select} 0 -260 0 0 0.6 0.6 {}
C {iopin.sym} 0 -140 0 0 {name=p1 lab=BL}
C {iopin.sym} 140 -140 0 0 {name=p2 lab=SL}
C {iopin.sym} 280 -140 0 0 {name=p3 lab=BLC}
C {iopin.sym} 420 -140 0 0 {name=p4 lab=SLC}
C {ipin.sym} 560 -140 0 0 {name=p5 lab=CS}
C {iopin.sym} 700 -140 0 0 {name=p6 lab=VSS}
T {column switches} -60 10 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MB w=24u l=0.45u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l1 lab=BL}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=CS}
C {lab_pin.sym} 20 130 0 1 {name=l3 lab=BLC}
C {lab_pin.sym} 20 100 0 1 {name=l4 lab=VSS}
T {60 ohm at tt, part of the 0.4 kohm path} 60 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 100 0 0 {name=MS w=24u l=0.45u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 70 0 1 {name=l5 lab=SL}
C {lab_pin.sym} 240 100 0 0 {name=l6 lab=CS}
C {lab_pin.sym} 280 130 0 1 {name=l7 lab=SLC}
C {lab_pin.sym} 280 100 0 1 {name=l8 lab=VSS}
T {60 ohm at tt, part of the 0.4 kohm path} 320 140 0 0 0.2 0.2 {}
