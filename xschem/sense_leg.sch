v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sense leg} 0 -300 0 0 0.6 0.6 {}
C {iopin.sym} 0 -180 0 0 {name=p1 lab=SN}
C {iopin.sym} 140 -180 0 0 {name=p2 lab=BLX}
C {ipin.sym} 280 -180 0 0 {name=p3 lab=VBP}
C {ipin.sym} 420 -180 0 0 {name=p4 lab=VBPC}
C {ipin.sym} 560 -180 0 0 {name=p5 lab=VCLAMP}
C {ipin.sym} 700 -180 0 0 {name=p6 lab=VPRE}
C {ipin.sym} 840 -180 0 0 {name=p7 lab=PRE}
C {ipin.sym} 980 -180 0 0 {name=p8 lab=PREB}
C {ipin.sym} 1120 -180 0 0 {name=p9 lab=BLD}
C {ipin.sym} 1260 -180 0 0 {name=p10 lab=ISO}
C {iopin.sym} 1400 -180 0 0 {name=p11 lab=VDD}
C {iopin.sym} 1540 -180 0 0 {name=p12 lab=VSS}
T {Read current source} -60 10 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=MSRC w=18u l=5.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 20 130 0 1 {name=l3 lab=b}
C {lab_pin.sym} 20 100 0 1 {name=l4 lab=VDD}
T {100 um2 at 0.2 V overdrive for 0.25 % pair sigma at 8 uA} 40 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 100 0 0 {name=MCAS w=8u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l5 lab=b}
C {lab_pin.sym} 280 100 0 0 {name=l6 lab=VBPC}
C {lab_pin.sym} 320 130 0 1 {name=l7 lab=c}
C {lab_pin.sym} 320 100 0 1 {name=l8 lab=VDD}
T {cascode keeps IR flat over the node swing} 340 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MSTEER w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l9 lab=c}
C {lab_pin.sym} 580 100 0 0 {name=l10 lab=PREB}
C {lab_pin.sym} 620 130 0 1 {name=l11 lab=SN}
C {lab_pin.sym} 620 100 0 1 {name=l12 lab=VSS}
T {steers IR into the node at release} 640 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 100 0 0 {name=MSTEERP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 1 {name=l13 lab=c}
C {lab_pin.sym} 880 100 0 0 {name=l14 lab=PRE}
C {lab_pin.sym} 920 130 0 1 {name=l15 lab=SN}
C {lab_pin.sym} 920 100 0 1 {name=l16 lab=VDD}
T {PMOS half keeps IR flat near the top of the node range} 940 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=MDUMP w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 1 {name=l17 lab=c}
C {lab_pin.sym} 1180 100 0 0 {name=l18 lab=PRE}
C {lab_pin.sym} 1220 130 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1220 100 0 1 {name=l20 lab=VSS}
T {dumps IR while the node is precharged} 1240 140 0 0 0.2 0.2 {}
T {Clamp and isolation} -60 370 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 460 0 0 {name=MCL w=20u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l21 lab=SN}
C {lab_pin.sym} -20 460 0 0 {name=l22 lab=VCLAMP}
C {lab_pin.sym} 20 490 0 1 {name=l23 lab=blr}
C {lab_pin.sym} 20 460 0 1 {name=l24 lab=VSS}
T {source follower, same size as the VCLAMP replica clamp} 40 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 460 0 0 {name=MISO w=20u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 430 0 1 {name=l25 lab=blr}
C {lab_pin.sym} 280 460 0 0 {name=l26 lab=ISO}
C {lab_pin.sym} 320 490 0 1 {name=l27 lab=BLX}
C {lab_pin.sym} 320 460 0 1 {name=l28 lab=VSS}
T {thick oxide, BLX reaches VDDH in a write, 70 ohm on} 340 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 460 0 0 {name=MBLD w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 430 0 1 {name=l29 lab=blr}
C {lab_pin.sym} 580 460 0 0 {name=l30 lab=BLD}
C {lab_pin.sym} 620 490 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 620 460 0 1 {name=l32 lab=VSS}
T {clears the ISO, CS and WL edge charge from the bit line} 640 500 0 0 0.2 0.2 {}
T {Precharge and node capacitance} -60 730 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 820 0 0 {name=MPRE w=8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 790 0 1 {name=l33 lab=SN}
C {lab_pin.sym} -20 820 0 0 {name=l34 lab=PRE}
C {lab_pin.sym} 20 850 0 1 {name=l35 lab=VPRE}
C {lab_pin.sym} 20 820 0 1 {name=l36 lab=VSS}
T {common start level, never node to node, strong enough to charge the bit line} 40 860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 820 0 0 {name=CSN model=cap_cmim w=4.5u l=4.5u m=1 spiceprefix=X}
C {lab_pin.sym} 300 790 0 1 {name=l37 lab=SN}
C {lab_pin.sym} 300 850 0 1 {name=l38 lab=VSS}
T {30 fF MIM, about a third of the node} 340 860 0 0 0.2 0.2 {}
C {capa.sym} 600 820 0 0 {name=CWSN value=2f m=1}
C {lab_pin.sym} 600 790 0 1 {name=l39 lab=SN}
C {lab_pin.sym} 600 850 0 1 {name=l40 lab=VSS}
T {estimated wire load} 640 860 0 0 0.2 0.2 {}
C {capa.sym} 900 820 0 0 {name=CWBL value=2f m=1}
C {lab_pin.sym} 900 790 0 1 {name=l41 lab=blr}
C {lab_pin.sym} 900 850 0 1 {name=l42 lab=VSS}
T {estimated wire load} 940 860 0 0 0.2 0.2 {}
