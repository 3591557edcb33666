v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Column select} 0 -300 0 0 0.6 0.6 {}
C {iopin.sym} 0 -180 0 0 {name=p1 lab=BL}
C {iopin.sym} 140 -180 0 0 {name=p2 lab=SL}
C {iopin.sym} 280 -180 0 0 {name=p3 lab=BLC}
C {iopin.sym} 420 -180 0 0 {name=p4 lab=SLC}
C {ipin.sym} 560 -180 0 0 {name=p5 lab=CS}
C {ipin.sym} 700 -180 0 0 {name=p6 lab=CSB}
C {iopin.sym} 840 -180 0 0 {name=p7 lab=VSS}
T {column switches} -60 10 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MB w=8u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l1 lab=BL}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=g}
C {lab_pin.sym} 20 130 0 1 {name=l3 lab=BLC}
C {lab_pin.sym} 20 100 0 1 {name=l4 lab=VSS}
T {180 ohm at tt} 40 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 100 0 0 {name=MS w=8u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l5 lab=SL}
C {lab_pin.sym} 280 100 0 0 {name=l6 lab=g}
C {lab_pin.sym} 320 130 0 1 {name=l7 lab=SLC}
C {lab_pin.sym} 320 100 0 1 {name=l8 lab=VSS}
T {180 ohm at tt} 340 140 0 0 0.2 0.2 {}
T {dummies} -60 370 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 460 0 0 {name=MDB w=8u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l9 lab=BL}
C {lab_pin.sym} -20 460 0 0 {name=l10 lab=gd}
C {lab_pin.sym} 20 490 0 1 {name=l11 lab=BL}
C {lab_pin.sym} 20 460 0 1 {name=l12 lab=VSS}
T {full width: BL and BLC are one node once MB conducts, and a dummy on BLC would be on in every unselected column} 40 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 460 0 0 {name=MDS w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 430 0 1 {name=l13 lab=SL}
C {lab_pin.sym} 280 460 0 0 {name=l14 lab=gd}
C {lab_pin.sym} 320 490 0 1 {name=l15 lab=SL}
C {lab_pin.sym} 320 460 0 1 {name=l16 lab=VSS}
T {half width, SLC is held by the read return} 340 500 0 0 0.2 0.2 {}
T {gate edges} -60 730 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 820 0 0 {name=RG w=0.5u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 790 0 1 {name=l17 lab=CS}
C {lab_pin.sym} 0 850 0 1 {name=l18 lab=g}
T {edge of 1 ns or more on both switch gates at every corner} 40 860 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 820 0 0 {name=RGD w=0.5u l=14u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 790 0 1 {name=l19 lab=CSB}
C {lab_pin.sym} 300 850 0 1 {name=l20 lab=gd}
T {same time constant on the dummy gates} 340 860 0 0 0.2 0.2 {}
T {wire loads} -60 1090 0 0 0.4 0.4 {}
C {capa.sym} 0 1180 0 0 {name=CWB value=0.6f m=1}
C {lab_pin.sym} 0 1150 0 1 {name=l21 lab=BLC}
C {lab_pin.sym} 0 1210 0 1 {name=l22 lab=VSS}
T {BLC across one column pitch} 40 1220 0 0 0.2 0.2 {}
C {capa.sym} 300 1180 0 0 {name=CWS value=0.6f m=1}
C {lab_pin.sym} 300 1150 0 1 {name=l23 lab=SLC}
C {lab_pin.sym} 300 1210 0 1 {name=l24 lab=VSS}
T {SLC across one column pitch} 340 1220 0 0 0.2 0.2 {}
