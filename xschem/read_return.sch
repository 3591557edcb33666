v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Read return} 0 -260 0 0 0.6 0.6 {}
C {iopin.sym} 0 -140 0 0 {name=p1 lab=SLC}
C {ipin.sym} 140 -140 0 0 {name=p2 lab=RET}
C {iopin.sym} 280 -140 0 0 {name=p3 lab=VSS}
T {source-line return} -60 10 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MR w=36u l=0.45u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l1 lab=SLC}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=RET}
C {lab_pin.sym} 20 130 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l4 lab=VSS}
T {40 ohm at tt} 60 140 0 0 0.2 0.2 {}
