v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Column keeper} 0 -260 0 0 0.6 0.6 {}
C {iopin.sym} 0 -140 0 0 {name=p1 lab=BL}
C {iopin.sym} 140 -140 0 0 {name=p2 lab=SL}
C {ipin.sym} 280 -140 0 0 {name=p3 lab=CS}
C {iopin.sym} 420 -140 0 0 {name=p4 lab=VDDH}
C {iopin.sym} 560 -140 0 0 {name=p5 lab=VSS}
T {select complement} -60 10 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 100 0 0 {name=MIP w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l1 lab=VDDH}
C {lab_pin.sym} 20 130 0 1 {name=l2 lab=csb}
C {lab_pin.sym} -20 100 0 0 {name=l3 lab=CS}
C {lab_pin.sym} 20 100 0 1 {name=l4 lab=VDDH}
T {follows VDDH up while the select is low, so the lines are held from power-up} 60 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 100 0 0 {name=MIN w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 70 0 1 {name=l5 lab=csb}
C {lab_pin.sym} 240 100 0 0 {name=l6 lab=CS}
C {lab_pin.sym} 280 130 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 280 100 0 1 {name=l8 lab=VSS}
C {capa.sym} 520 100 0 0 {name=CW1 value=2f m=1}
C {lab_pin.sym} 520 70 0 1 {name=l9 lab=csb}
C {lab_pin.sym} 520 130 0 1 {name=l10 lab=VSS}
T {wire load} 560 140 0 0 0.2 0.2 {}
T {keepers of the unselected column} -60 370 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 460 0 0 {name=MKB w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l11 lab=BL}
C {lab_pin.sym} -20 460 0 0 {name=l12 lab=csb}
C {lab_pin.sym} 20 490 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 20 460 0 1 {name=l14 lab=VSS}
T {small, so its junction adds under 1 fF to the bit line} 60 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 460 0 0 {name=MKS w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 430 0 1 {name=l15 lab=SL}
C {lab_pin.sym} 240 460 0 0 {name=l16 lab=csb}
C {lab_pin.sym} 280 490 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 280 460 0 1 {name=l18 lab=VSS}
