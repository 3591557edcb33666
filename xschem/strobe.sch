v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Read strobe} 0 -300 0 0 0.6 0.6 {}
C {ipin.sym} 0 -180 0 0 {name=p1 lab=SEN}
C {ipin.sym} 140 -180 0 0 {name=p2 lab=VBN}
C {opin.sym} 280 -180 0 0 {name=p3 lab=BLD}
C {opin.sym} 420 -180 0 0 {name=p4 lab=PRE}
C {opin.sym} 560 -180 0 0 {name=p5 lab=PREB}
C {opin.sym} 700 -180 0 0 {name=p6 lab=SMP}
C {opin.sym} 840 -180 0 0 {name=p7 lab=STB}
C {iopin.sym} 980 -180 0 0 {name=p8 lab=VDD}
C {iopin.sym} 1120 -180 0 0 {name=p9 lab=VSS}
T {Bit-line discharge window} -60 10 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=MAP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=SEN}
C {lab_pin.sym} 20 130 0 1 {name=l3 lab=a1}
C {lab_pin.sym} 20 100 0 1 {name=l4 lab=VDD}
T {resets the timing node} 40 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MAN w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l5 lab=a1}
C {lab_pin.sym} 280 100 0 0 {name=l6 lab=SEN}
C {lab_pin.sym} 320 130 0 1 {name=l7 lab=as}
C {lab_pin.sym} 320 100 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 100 0 0 {name=MAI w=2u l=4u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l9 lab=as}
C {lab_pin.sym} 580 100 0 0 {name=l10 lab=VBN}
C {lab_pin.sym} 620 130 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 620 100 0 1 {name=l12 lab=VSS}
T {8 uA from IREF, tracks IR} 640 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 100 0 0 {name=CA model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 900 70 0 1 {name=l13 lab=a1}
C {lab_pin.sym} 900 130 0 1 {name=l14 lab=VSS}
T {about 1.8 ns, covers the ISO, CS and WL edges} 940 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 100 0 0 {name=MAOP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 1180 100 0 0 {name=l16 lab=a1}
C {lab_pin.sym} 1220 130 0 1 {name=l17 lab=ao}
C {lab_pin.sym} 1220 100 0 1 {name=l18 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 100 0 0 {name=MAON w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 70 0 1 {name=l19 lab=ao}
C {lab_pin.sym} 1480 100 0 0 {name=l20 lab=a1}
C {lab_pin.sym} 1520 130 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 1520 100 0 1 {name=l22 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MSBP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} -20 300 0 0 {name=l24 lab=SEN}
C {lab_pin.sym} 20 330 0 1 {name=l25 lab=senb}
C {lab_pin.sym} 20 300 0 1 {name=l26 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=MSBN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l27 lab=senb}
C {lab_pin.sym} 280 300 0 0 {name=l28 lab=SEN}
C {lab_pin.sym} 320 330 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 320 300 0 1 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=MB1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 580 300 0 0 {name=l32 lab=senb}
C {lab_pin.sym} 620 330 0 1 {name=l33 lab=bx}
C {lab_pin.sym} 620 300 0 1 {name=l34 lab=VDD}
T {BLD = SEN and not ao} 640 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 300 0 0 {name=MB2 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 1 {name=l35 lab=bx}
C {lab_pin.sym} 880 300 0 0 {name=l36 lab=ao}
C {lab_pin.sym} 920 330 0 1 {name=l37 lab=BLD}
C {lab_pin.sym} 920 300 0 1 {name=l38 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MB3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l39 lab=BLD}
C {lab_pin.sym} 1180 300 0 0 {name=l40 lab=senb}
C {lab_pin.sym} 1220 330 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 1220 300 0 1 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=MB4 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=l43 lab=BLD}
C {lab_pin.sym} 1480 300 0 0 {name=l44 lab=ao}
C {lab_pin.sym} 1520 330 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 1520 300 0 1 {name=l46 lab=VSS}
T {Node precharge release} -60 570 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 0 0 {name=MBP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} -20 660 0 0 {name=l48 lab=ao}
C {lab_pin.sym} 20 690 0 1 {name=l49 lab=b1}
C {lab_pin.sym} 20 660 0 1 {name=l50 lab=VDD}
T {resets the timing node} 40 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 660 0 0 {name=MBN w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 630 0 1 {name=l51 lab=b1}
C {lab_pin.sym} 280 660 0 0 {name=l52 lab=ao}
C {lab_pin.sym} 320 690 0 1 {name=l53 lab=bs}
C {lab_pin.sym} 320 660 0 1 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 660 0 0 {name=MBI w=2u l=4u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 630 0 1 {name=l55 lab=bs}
C {lab_pin.sym} 580 660 0 0 {name=l56 lab=VBN}
C {lab_pin.sym} 620 690 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 620 660 0 1 {name=l58 lab=VSS}
T {8 uA from IREF, tracks IR} 640 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 660 0 0 {name=CB model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 900 630 0 1 {name=l59 lab=b1}
C {lab_pin.sym} 900 690 0 1 {name=l60 lab=VSS}
T {about 1 ns for the bit line to settle} 940 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 660 0 0 {name=MPBP w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 1180 660 0 0 {name=l62 lab=b1}
C {lab_pin.sym} 1220 690 0 1 {name=l63 lab=PREB}
C {lab_pin.sym} 1220 660 0 1 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 660 0 0 {name=MPBN w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 630 0 1 {name=l65 lab=PREB}
C {lab_pin.sym} 1480 660 0 0 {name=l66 lab=b1}
C {lab_pin.sym} 1520 690 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1520 660 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 860 0 0 {name=MPRP w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} -20 860 0 0 {name=l70 lab=PREB}
C {lab_pin.sym} 20 890 0 1 {name=l71 lab=PRE}
C {lab_pin.sym} 20 860 0 1 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 860 0 0 {name=MPRN w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 830 0 1 {name=l73 lab=PRE}
C {lab_pin.sym} 280 860 0 0 {name=l74 lab=PREB}
C {lab_pin.sym} 320 890 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 320 860 0 1 {name=l76 lab=VSS}
T {Development and strobe} -60 1130 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1220 0 0 {name=MCP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1190 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} -20 1220 0 0 {name=l78 lab=PREB}
C {lab_pin.sym} 20 1250 0 1 {name=l79 lab=c1}
C {lab_pin.sym} 20 1220 0 1 {name=l80 lab=VDD}
T {resets the timing node} 40 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1220 0 0 {name=MCN w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1190 0 1 {name=l81 lab=c1}
C {lab_pin.sym} 280 1220 0 0 {name=l82 lab=PREB}
C {lab_pin.sym} 320 1250 0 1 {name=l83 lab=cs}
C {lab_pin.sym} 320 1220 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1220 0 0 {name=MCI w=2u l=4u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1190 0 1 {name=l85 lab=cs}
C {lab_pin.sym} 580 1220 0 0 {name=l86 lab=VBN}
C {lab_pin.sym} 620 1250 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 620 1220 0 1 {name=l88 lab=VSS}
T {8 uA from IREF, tracks IR} 640 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 1220 0 0 {name=CC model=cap_cmim w=4.8u l=4.8u m=1 spiceprefix=X}
C {lab_pin.sym} 900 1190 0 1 {name=l89 lab=c1}
C {lab_pin.sym} 900 1250 0 1 {name=l90 lab=VSS}
T {about 2.3 ns of development} 940 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1220 0 0 {name=MSMP w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1190 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 1180 1220 0 0 {name=l92 lab=c1}
C {lab_pin.sym} 1220 1250 0 1 {name=l93 lab=SMP}
C {lab_pin.sym} 1220 1220 0 1 {name=l94 lab=VDD}
T {sampling switches open first} 1240 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1220 0 0 {name=MSMN w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1190 0 1 {name=l95 lab=SMP}
C {lab_pin.sym} 1480 1220 0 0 {name=l96 lab=c1}
C {lab_pin.sym} 1520 1250 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 1520 1220 0 1 {name=l98 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1420 0 0 {name=MSDP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1390 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} -20 1420 0 0 {name=l100 lab=SMP}
C {lab_pin.sym} 20 1450 0 1 {name=l101 lab=smpb}
C {lab_pin.sym} 20 1420 0 1 {name=l102 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1420 0 0 {name=MSDN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1390 0 1 {name=l103 lab=smpb}
C {lab_pin.sym} 280 1420 0 0 {name=l104 lab=SMP}
C {lab_pin.sym} 320 1450 0 1 {name=l105 lab=VSS}
C {lab_pin.sym} 320 1420 0 1 {name=l106 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1420 0 0 {name=MSTP w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1390 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 580 1420 0 0 {name=l108 lab=smpb}
C {lab_pin.sym} 620 1450 0 1 {name=l109 lab=STB}
C {lab_pin.sym} 620 1420 0 1 {name=l110 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1420 0 0 {name=MSTN w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1390 0 1 {name=l111 lab=STB}
C {lab_pin.sym} 880 1420 0 0 {name=l112 lab=smpb}
C {lab_pin.sym} 920 1450 0 1 {name=l113 lab=VSS}
C {lab_pin.sym} 920 1420 0 1 {name=l114 lab=VSS}
