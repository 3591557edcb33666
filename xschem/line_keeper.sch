v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Line keeper} 0 -260 0 0 0.6 0.6 {}
C {ipin.sym} 0 -140 0 0 {name=p1 lab=SEN}
C {ipin.sym} 140 -140 0 0 {name=p2 lab=W0ON}
C {ipin.sym} 280 -140 0 0 {name=p3 lab=W1ON}
C {iopin.sym} 420 -140 0 0 {name=p4 lab=BLC}
C {iopin.sym} 560 -140 0 0 {name=p5 lab=SLC}
C {iopin.sym} 700 -140 0 0 {name=p6 lab=VDD}
C {iopin.sym} 840 -140 0 0 {name=p7 lab=VDDH}
C {iopin.sym} 980 -140 0 0 {name=p8 lab=VSS}
C {opin.sym} 1120 -140 0 0 {name=p9 lab=KEEP}
T {idle detect} -60 10 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=MPA w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 130 0 1 {name=l2 lab=xa}
C {lab_pin.sym} -20 100 0 0 {name=l3 lab=SEN}
C {lab_pin.sym} 20 100 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 100 0 0 {name=MPB w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 70 0 1 {name=l5 lab=xa}
C {lab_pin.sym} 280 130 0 1 {name=l6 lab=xb}
C {lab_pin.sym} 240 100 0 0 {name=l7 lab=W0ON}
C {lab_pin.sym} 280 100 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 100 0 0 {name=MPC w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 70 0 1 {name=l9 lab=xb}
C {lab_pin.sym} 540 130 0 1 {name=l10 lab=idle}
C {lab_pin.sym} 500 100 0 0 {name=l11 lab=W1ON}
C {lab_pin.sym} 540 100 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 100 0 0 {name=MNA w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 70 0 1 {name=l13 lab=idle}
C {lab_pin.sym} 760 100 0 0 {name=l14 lab=SEN}
C {lab_pin.sym} 800 130 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 800 100 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 100 0 0 {name=MNB w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 70 0 1 {name=l17 lab=idle}
C {lab_pin.sym} 1020 100 0 0 {name=l18 lab=W0ON}
C {lab_pin.sym} 1060 130 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1060 100 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 100 0 0 {name=MNC w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 70 0 1 {name=l21 lab=idle}
C {lab_pin.sym} 1280 100 0 0 {name=l22 lab=W1ON}
C {lab_pin.sym} 1320 130 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1320 100 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 280 0 0 {name=MPD w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 20 310 0 1 {name=l26 lab=active}
C {lab_pin.sym} -20 280 0 0 {name=l27 lab=idle}
C {lab_pin.sym} 20 280 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 280 0 0 {name=MND w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 250 0 1 {name=l29 lab=active}
C {lab_pin.sym} 240 280 0 0 {name=l30 lab=idle}
C {lab_pin.sym} 280 310 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 280 280 0 1 {name=l32 lab=VSS}
T {level shifter} -60 370 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 460 0 0 {name=MN1 w=20u l=0.45u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l33 lab=nA}
C {lab_pin.sym} -20 460 0 0 {name=l34 lab=active}
C {lab_pin.sym} 20 490 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 20 460 0 1 {name=l36 lab=VSS}
T {far stronger than the 0.3 um pull-up} 60 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 460 0 0 {name=MN2 w=20u l=0.45u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 430 0 1 {name=l37 lab=nB}
C {lab_pin.sym} 240 460 0 0 {name=l38 lab=idle}
C {lab_pin.sym} 280 490 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 280 460 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 460 0 0 {name=MP1 w=0.3u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 430 0 1 {name=l41 lab=VDDH}
C {lab_pin.sym} 540 490 0 1 {name=l42 lab=nA}
C {lab_pin.sym} 500 460 0 0 {name=l43 lab=nB}
C {lab_pin.sym} 540 460 0 1 {name=l44 lab=VDDH}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 460 0 0 {name=MP2 w=0.3u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 430 0 1 {name=l45 lab=VDDH}
C {lab_pin.sym} 800 490 0 1 {name=l46 lab=nB}
C {lab_pin.sym} 760 460 0 0 {name=l47 lab=nA}
C {lab_pin.sym} 800 460 0 1 {name=l48 lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 460 0 0 {name=MK w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 430 0 1 {name=l49 lab=nB}
C {lab_pin.sym} 1020 460 0 0 {name=l50 lab=nA}
C {lab_pin.sym} 1060 490 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1060 460 0 1 {name=l52 lab=VSS}
T {holds nB low while VDD is off, so the keeper starts on} 1100 500 0 0 0.2 0.2 {}
C {capa.sym} 1300 460 0 0 {name=CW1 value=3f m=1}
C {lab_pin.sym} 1300 430 0 1 {name=l53 lab=nA}
C {lab_pin.sym} 1300 490 0 1 {name=l54 lab=VSS}
T {wire load} 1340 500 0 0 0.2 0.2 {}
C {capa.sym} 1560 460 0 0 {name=CW2 value=3f m=1}
C {lab_pin.sym} 1560 430 0 1 {name=l55 lab=nB}
C {lab_pin.sym} 1560 490 0 1 {name=l56 lab=VSS}
T {wire load} 1600 500 0 0 0.2 0.2 {}
T {keeper gate} -60 730 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 820 0 0 {name=MP3 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 790 0 1 {name=l57 lab=VDDH}
C {lab_pin.sym} 20 850 0 1 {name=l58 lab=kb}
C {lab_pin.sym} -20 820 0 0 {name=l59 lab=nA}
C {lab_pin.sym} 20 820 0 1 {name=l60 lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 820 0 0 {name=MN3 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 790 0 1 {name=l61 lab=kb}
C {lab_pin.sym} 240 820 0 0 {name=l62 lab=nA}
C {lab_pin.sym} 280 850 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 280 820 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 820 0 0 {name=MP4 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 790 0 1 {name=l65 lab=VDDH}
C {lab_pin.sym} 540 850 0 1 {name=l66 lab=KEEP}
C {lab_pin.sym} 500 820 0 0 {name=l67 lab=kb}
C {lab_pin.sym} 540 820 0 1 {name=l68 lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 820 0 0 {name=MN4 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 790 0 1 {name=l69 lab=KEEP}
C {lab_pin.sym} 760 820 0 0 {name=l70 lab=kb}
C {lab_pin.sym} 800 850 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 800 820 0 1 {name=l72 lab=VSS}
T {off within 0.5 ns of sense enable, inside the bit-line discharge} 840 860 0 0 0.2 0.2 {}
C {capa.sym} 1040 820 0 0 {name=CW3 value=2f m=1}
C {lab_pin.sym} 1040 790 0 1 {name=l73 lab=kb}
C {lab_pin.sym} 1040 850 0 1 {name=l74 lab=VSS}
T {wire load} 1080 860 0 0 0.2 0.2 {}
C {capa.sym} 1300 820 0 0 {name=CW4 value=4f m=1}
C {lab_pin.sym} 1300 790 0 1 {name=l75 lab=KEEP}
C {lab_pin.sym} 1300 850 0 1 {name=l76 lab=VSS}
T {wire load} 1340 860 0 0 0.2 0.2 {}
T {keepers} -60 1010 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1100 0 0 {name=MKB w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l77 lab=BLC}
C {lab_pin.sym} -20 1100 0 0 {name=l78 lab=KEEP}
C {lab_pin.sym} 20 1130 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 20 1100 0 1 {name=l80 lab=VSS}
T {a few kohm, holds the idle line against coupling and leakage} 60 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 1100 0 0 {name=MKS w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1070 0 1 {name=l81 lab=SLC}
C {lab_pin.sym} 240 1100 0 0 {name=l82 lab=KEEP}
C {lab_pin.sym} 280 1130 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 280 1100 0 1 {name=l84 lab=VSS}
