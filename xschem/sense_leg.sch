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
C {ipin.sym} 560 -180 0 0 {name=p5 lab=VCAS}
C {ipin.sym} 700 -180 0 0 {name=p6 lab=VCLAMP}
C {ipin.sym} 840 -180 0 0 {name=p7 lab=VPRE}
C {ipin.sym} 980 -180 0 0 {name=p8 lab=VBL}
C {ipin.sym} 1120 -180 0 0 {name=p9 lab=PRE}
C {ipin.sym} 1260 -180 0 0 {name=p10 lab=PBL}
C {ipin.sym} 1400 -180 0 0 {name=p11 lab=IREN}
C {ipin.sym} 1540 -180 0 0 {name=p12 lab=ISO}
C {ipin.sym} 1680 -180 0 0 {name=p13 lab=ISOB}
C {iopin.sym} 1820 -180 0 0 {name=p14 lab=VDD}
C {iopin.sym} 1960 -180 0 0 {name=p15 lab=VSS}
T {Read current source} -60 10 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=MSRC w=16u l=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 20 130 0 1 {name=l3 lab=b}
C {lab_pin.sym} 20 100 0 1 {name=l4 lab=VDD}
T {96 um2 for 0.25 % pair sigma} 40 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 100 0 0 {name=MCAS w=2u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l5 lab=b}
C {lab_pin.sym} 280 100 0 0 {name=l6 lab=cg}
C {lab_pin.sym} 320 130 0 1 {name=l7 lab=SN}
C {lab_pin.sym} 320 100 0 1 {name=l8 lab=VDD}
T {short, so it drops little when the node is high} 340 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MCGN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l9 lab=cg}
C {lab_pin.sym} 580 100 0 0 {name=l10 lab=IREN}
C {lab_pin.sym} 620 130 0 1 {name=l11 lab=VBPC}
C {lab_pin.sym} 620 100 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 100 0 0 {name=MCGP w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 880 100 0 0 {name=l14 lab=IREN}
C {lab_pin.sym} 920 130 0 1 {name=l15 lab=cg}
C {lab_pin.sym} 920 100 0 1 {name=l16 lab=VDD}
T {cascode gate to VDD while IREN is low} 940 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 100 0 0 {name=CCOMP model=cap_cmim w=5.8u l=5.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 70 0 1 {name=l17 lab=VBP}
C {lab_pin.sym} 1200 130 0 1 {name=l18 lab=IREN}
T {returns the source's channel charge to VBP at each IREN edge} 1240 140 0 0 0.2 0.2 {}
T {Sense node} -60 370 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 460 0 0 {name=MPRE w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l19 lab=VPRE}
C {lab_pin.sym} -20 460 0 0 {name=l20 lab=PRE}
C {lab_pin.sym} 20 490 0 1 {name=l21 lab=SN}
C {lab_pin.sym} 20 460 0 1 {name=l22 lab=VSS}
T {thick oxide with its gate at VDDH: a PMOS from VPRE passes about 1.6 uA at slow} 40 500 0 0 0.2 0.2 {}
T {PRE is high while idle and through the settle phase, so the node starts every read at VPRE} 40 530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 460 0 0 {name=CSN model=cap_cmim w=3.6u l=3.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 430 0 1 {name=l35 lab=SN}
C {lab_pin.sym} 1200 490 0 1 {name=l36 lab=VSS}
T {matched MIM, about 20 fF} 1240 500 0 0 0.2 0.2 {}
C {capa.sym} 0 660 0 0 {name=CWSN value=2f m=1}
C {lab_pin.sym} 0 630 0 1 {name=l37 lab=SN}
C {lab_pin.sym} 0 690 0 1 {name=l38 lab=VSS}
T {estimated wire load} 40 700 0 0 0.2 0.2 {}
T {Clamp and bit-line side} -60 930 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1020 0 0 {name=MNC w=2u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 990 0 1 {name=l39 lab=SN}
C {lab_pin.sym} -20 1020 0 0 {name=l40 lab=cn}
C {lab_pin.sym} 20 1050 0 1 {name=l41 lab=d}
C {lab_pin.sym} 20 1020 0 1 {name=l42 lab=VSS}
T {keeps the clamp drain off the node} 40 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1020 0 0 {name=MCNP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 990 0 1 {name=l43 lab=VCAS}
C {lab_pin.sym} 280 1020 0 0 {name=l44 lab=irenb}
C {lab_pin.sym} 320 1050 0 1 {name=l45 lab=cn}
C {lab_pin.sym} 320 1020 0 1 {name=l46 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1020 0 0 {name=MCNN w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 990 0 1 {name=l47 lab=cn}
C {lab_pin.sym} 580 1020 0 0 {name=l48 lab=irenb}
C {lab_pin.sym} 620 1050 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 620 1020 0 1 {name=l50 lab=VSS}
T {cascode off while idle, so the clamp draws nothing} 640 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1020 0 0 {name=MCL w=75u l=2u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 990 0 1 {name=l51 lab=d}
C {lab_pin.sym} 880 1020 0 0 {name=l52 lab=VCLAMP}
C {lab_pin.sym} 920 1050 0 1 {name=l53 lab=bl}
C {lab_pin.sym} 920 1020 0 1 {name=l54 lab=VSS}
T {150 um2 for 0.45 mV pair sigma, weak inversion} 940 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1020 0 0 {name=MISO w=8u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 990 0 1 {name=l55 lab=bl}
C {lab_pin.sym} 1180 1020 0 0 {name=l56 lab=isog}
C {lab_pin.sym} 1220 1050 0 1 {name=l57 lab=BLX}
C {lab_pin.sym} 1220 1020 0 1 {name=l58 lab=VSS}
T {thick oxide, BLX reaches VDDH in a write} 1240 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1220 0 0 {name=MPBL w=8u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1190 0 1 {name=l59 lab=bl}
C {lab_pin.sym} -20 1220 0 0 {name=l60 lab=PBL}
C {lab_pin.sym} 20 1250 0 1 {name=l61 lab=VBL}
C {lab_pin.sym} 20 1220 0 1 {name=l62 lab=VSS}
T {same in every leg, its release charge is an offset line, 8 um holds the 0.5 RP line through the gate edges} 40 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1220 0 0 {name=MBLI w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1190 0 1 {name=l63 lab=bl}
C {lab_pin.sym} 280 1220 0 0 {name=l64 lab=irenb}
C {lab_pin.sym} 320 1250 0 1 {name=l65 lab=VBL}
C {lab_pin.sym} 320 1220 0 1 {name=l66 lab=VSS}
T {holds the clamp source at VBL while idle} 340 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1220 0 0 {name=MINP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1190 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 580 1220 0 0 {name=l68 lab=IREN}
C {lab_pin.sym} 620 1250 0 1 {name=l69 lab=irenb}
C {lab_pin.sym} 620 1220 0 1 {name=l70 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1220 0 0 {name=MINN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1190 0 1 {name=l71 lab=irenb}
C {lab_pin.sym} 880 1220 0 0 {name=l72 lab=IREN}
C {lab_pin.sym} 920 1250 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 920 1220 0 1 {name=l74 lab=VSS}
C {capa.sym} 1200 1220 0 0 {name=CWBL value=2f m=1}
C {lab_pin.sym} 1200 1190 0 1 {name=l75 lab=bl}
C {lab_pin.sym} 1200 1250 0 1 {name=l76 lab=VSS}
T {estimated wire load} 1240 1260 0 0 0.2 0.2 {}
T {Isolation edge and dummies} -60 1490 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 1580 0 0 {name=RGI w=0.5u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1550 0 1 {name=l101 lab=ISO}
C {lab_pin.sym} 0 1610 0 1 {name=l102 lab=isog}
T {slows the isolation edge to about 1 ns} 40 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 1580 0 0 {name=RGD w=0.5u l=40u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1550 0 1 {name=l103 lab=ISOB}
C {lab_pin.sym} 300 1610 0 1 {name=l104 lab=isogb}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1580 0 0 {name=MDU w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1550 0 1 {name=l105 lab=bl}
C {lab_pin.sym} 580 1580 0 0 {name=l106 lab=isogb}
C {lab_pin.sym} 620 1610 0 1 {name=l107 lab=bl}
C {lab_pin.sym} 620 1580 0 1 {name=l108 lab=VSS}
T {half-size dummy takes back the isolation device's channel charge} 640 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1580 0 0 {name=MDL w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1550 0 1 {name=l109 lab=BLX}
C {lab_pin.sym} 880 1580 0 0 {name=l110 lab=isogb}
C {lab_pin.sym} 920 1610 0 1 {name=l111 lab=BLX}
C {lab_pin.sym} 920 1580 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 1580 0 0 {name=CCAS model=cap_cmim w=1.8u l=1.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1550 0 1 {name=l113 lab=IREN}
C {lab_pin.sym} 1200 1610 0 1 {name=l114 lab=VCAS}
T {returns to VCAS the charge that the NMOS cascode gate takes at each read} 1240 1620 0 0 0.2 0.2 {}
