v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Read and reference bias} 0 -300 0 0 0.6 0.6 {}
C {iopin.sym} 0 -180 0 0 {name=p1 lab=IREF}
C {opin.sym} 140 -180 0 0 {name=p2 lab=VBP}
C {opin.sym} 280 -180 0 0 {name=p3 lab=VBPC}
C {opin.sym} 420 -180 0 0 {name=p4 lab=VCLAMP}
C {opin.sym} 560 -180 0 0 {name=p5 lab=VPRE}
C {iopin.sym} 700 -180 0 0 {name=p6 lab=VDD}
C {iopin.sym} 840 -180 0 0 {name=p7 lab=VDDH}
C {iopin.sym} 980 -180 0 0 {name=p8 lab=VSS}
T {Reference diode, 5 units} -60 10 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MU1 w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l1 lab=IREF}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=IREF}
C {lab_pin.sym} 20 130 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l4 lab=VSS}
T {2 uA unit of the reference} 40 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 100 0 0 {name=MU2 w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l5 lab=IREF}
C {lab_pin.sym} 280 100 0 0 {name=l6 lab=IREF}
C {lab_pin.sym} 320 130 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 320 100 0 1 {name=l8 lab=VSS}
T {2 uA unit of the reference} 340 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 100 0 0 {name=MU3 w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l9 lab=IREF}
C {lab_pin.sym} 580 100 0 0 {name=l10 lab=IREF}
C {lab_pin.sym} 620 130 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 620 100 0 1 {name=l12 lab=VSS}
T {2 uA unit of the reference} 640 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 100 0 0 {name=MU4 w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 1 {name=l13 lab=IREF}
C {lab_pin.sym} 880 100 0 0 {name=l14 lab=IREF}
C {lab_pin.sym} 920 130 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 920 100 0 1 {name=l16 lab=VSS}
T {2 uA unit of the reference} 940 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 100 0 0 {name=MU5 w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 1 {name=l17 lab=IREF}
C {lab_pin.sym} 1180 100 0 0 {name=l18 lab=IREF}
C {lab_pin.sym} 1220 130 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1220 100 0 1 {name=l20 lab=VSS}
T {2 uA unit of the reference} 1240 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 100 0 0 {name=CIREF model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 70 0 1 {name=l21 lab=IREF}
C {lab_pin.sym} 1500 130 0 1 {name=l22 lab=VSS}
T {0.9 pF holds the mirror gate line against the strobe and write-driver edges} 1540 140 0 0 0.2 0.2 {}
T {Read current gate line} -60 370 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 460 0 0 {name=MIR w=2u l=4u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l23 lab=VBP}
C {lab_pin.sym} -20 460 0 0 {name=l24 lab=IREF}
C {lab_pin.sym} 20 490 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 20 460 0 1 {name=l26 lab=VSS}
T {4 units, 8 uA} 40 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 460 0 0 {name=MDSRC w=18u l=5.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 430 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 280 460 0 0 {name=l28 lab=VBP}
C {lab_pin.sym} 320 490 0 1 {name=l29 lab=db}
C {lab_pin.sym} 320 460 0 1 {name=l30 lab=VDD}
T {diode copy of the leg source} 340 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 460 0 0 {name=MDCAS w=8u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 430 0 1 {name=l31 lab=db}
C {lab_pin.sym} 580 460 0 0 {name=l32 lab=VBPC}
C {lab_pin.sym} 620 490 0 1 {name=l33 lab=dc}
C {lab_pin.sym} 620 460 0 1 {name=l34 lab=VDD}
T {copy of the leg cascode} 640 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 460 0 0 {name=MDSW w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 430 0 1 {name=l35 lab=dc}
C {lab_pin.sym} 880 460 0 0 {name=l36 lab=VDD}
C {lab_pin.sym} 920 490 0 1 {name=l37 lab=VBP}
C {lab_pin.sym} 920 460 0 1 {name=l38 lab=VSS}
T {copy of the steering switch} 940 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 460 0 0 {name=MDSWP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 430 0 1 {name=l39 lab=dc}
C {lab_pin.sym} 1180 460 0 0 {name=l40 lab=VSS}
C {lab_pin.sym} 1220 490 0 1 {name=l41 lab=VBP}
C {lab_pin.sym} 1220 460 0 1 {name=l42 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1500 460 0 0 {name=CVBP model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 430 0 1 {name=l43 lab=VBP}
C {lab_pin.sym} 1500 490 0 1 {name=l44 lab=VDD}
T {0.6 pF holds the gate line} 1540 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 660 0 0 {name=MCB w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l45 lab=VBPC}
C {lab_pin.sym} -20 660 0 0 {name=l46 lab=IREF}
C {lab_pin.sym} 20 690 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 20 660 0 1 {name=l48 lab=VSS}
T {1 unit, 2 uA} 40 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 660 0 0 {name=MCBD w=1u l=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 630 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 280 660 0 0 {name=l50 lab=VBPC}
C {lab_pin.sym} 320 690 0 1 {name=l51 lab=VBPC}
C {lab_pin.sym} 320 660 0 1 {name=l52 lab=VDD}
T {weak diode puts VBPC about 0.65 V below VDD} 340 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 660 0 0 {name=CVBPC model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 600 630 0 1 {name=l53 lab=VBPC}
C {lab_pin.sym} 600 690 0 1 {name=l54 lab=VDD}
T {VCLAMP replica, 70 mV across the replica resistor} -60 930 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1020 0 0 {name=MRSRC w=18u l=5.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 990 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} -20 1020 0 0 {name=l56 lab=VBP}
C {lab_pin.sym} 20 1050 0 1 {name=l57 lab=rb}
C {lab_pin.sym} 20 1020 0 1 {name=l58 lab=VDD}
T {8 uA, near the AP cell current} 40 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1020 0 0 {name=MRCAS w=8u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 990 0 1 {name=l59 lab=rb}
C {lab_pin.sym} 280 1020 0 0 {name=l60 lab=VBPC}
C {lab_pin.sym} 320 1050 0 1 {name=l61 lab=rc}
C {lab_pin.sym} 320 1020 0 1 {name=l62 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1020 0 0 {name=MRSW w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 990 0 1 {name=l63 lab=rc}
C {lab_pin.sym} 580 1020 0 0 {name=l64 lab=VDD}
C {lab_pin.sym} 620 1050 0 1 {name=l65 lab=VCLAMP}
C {lab_pin.sym} 620 1020 0 1 {name=l66 lab=VSS}
T {copy of the steering switch} 640 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1020 0 0 {name=MRSWP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 990 0 1 {name=l67 lab=rc}
C {lab_pin.sym} 880 1020 0 0 {name=l68 lab=VSS}
C {lab_pin.sym} 920 1050 0 1 {name=l69 lab=VCLAMP}
C {lab_pin.sym} 920 1020 0 1 {name=l70 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1020 0 0 {name=MRCL w=20u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 990 0 1 {name=l71 lab=VCLAMP}
C {lab_pin.sym} 1180 1020 0 0 {name=l72 lab=VCLAMP}
C {lab_pin.sym} 1220 1050 0 1 {name=l73 lab=rs}
C {lab_pin.sym} 1220 1020 0 1 {name=l74 lab=VSS}
T {replica clamp, diode connected} 1240 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1020 0 0 {name=MRISO w=20u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 990 0 1 {name=l75 lab=rs}
C {lab_pin.sym} 1480 1020 0 0 {name=l76 lab=VDDH}
C {lab_pin.sym} 1520 1050 0 1 {name=l77 lab=r1}
C {lab_pin.sym} 1520 1020 0 1 {name=l78 lab=VSS}
T {replica isolation device} 1540 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1220 0 0 {name=MRBL w=24u l=0.45u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1190 0 1 {name=l79 lab=r1}
C {lab_pin.sym} -20 1220 0 0 {name=l80 lab=VDDH}
C {lab_pin.sym} 20 1250 0 1 {name=l81 lab=r2}
C {lab_pin.sym} 20 1220 0 1 {name=l82 lab=VSS}
T {replica column switch} 40 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 1220 0 0 {name=RREP w=1u l=33.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1190 0 1 {name=l83 lab=r2}
C {lab_pin.sym} 300 1250 0 1 {name=l84 lab=r3}
T {8.75 kohm: 70 mV at 8 uA} 340 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1220 0 0 {name=MRACC w=12u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1190 0 1 {name=l85 lab=r3}
C {lab_pin.sym} 580 1220 0 0 {name=l86 lab=VDDH}
C {lab_pin.sym} 620 1250 0 1 {name=l87 lab=r4}
C {lab_pin.sym} 620 1220 0 1 {name=l88 lab=VSS}
T {replica access device} 640 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1220 0 0 {name=MRSL w=24u l=0.45u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1190 0 1 {name=l89 lab=r4}
C {lab_pin.sym} 880 1220 0 0 {name=l90 lab=VDDH}
C {lab_pin.sym} 920 1250 0 1 {name=l91 lab=r5}
C {lab_pin.sym} 920 1220 0 1 {name=l92 lab=VSS}
T {replica column switch} 940 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1220 0 0 {name=MRRET w=36u l=0.45u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1190 0 1 {name=l93 lab=r5}
C {lab_pin.sym} 1180 1220 0 0 {name=l94 lab=VDDH}
C {lab_pin.sym} 1220 1250 0 1 {name=l95 lab=r6}
C {lab_pin.sym} 1220 1220 0 1 {name=l96 lab=VSS}
T {replica read return} 1240 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1220 0 0 {name=MRTD w=40u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1190 0 1 {name=l97 lab=r6}
C {lab_pin.sym} 1480 1220 0 0 {name=l98 lab=VDD}
C {lab_pin.sym} 1520 1250 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 1520 1220 0 1 {name=l100 lab=VSS}
T {replica trim switch} 1540 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1420 0 0 {name=CCL model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1390 0 1 {name=l101 lab=VCLAMP}
C {lab_pin.sym} 0 1450 0 1 {name=l102 lab=VSS}
T {1.4 pF absorbs the clamp gate charge of each read} 40 1460 0 0 0.2 0.2 {}
T {Precharge level} -60 1690 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1780 0 0 {name=MPSRC w=18u l=5.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1750 0 1 {name=l103 lab=VDD}
C {lab_pin.sym} -20 1780 0 0 {name=l104 lab=VBP}
C {lab_pin.sym} 20 1810 0 1 {name=l105 lab=pb}
C {lab_pin.sym} 20 1780 0 1 {name=l106 lab=VDD}
T {8 uA} 40 1820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1780 0 0 {name=MPCAS w=8u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1750 0 1 {name=l107 lab=pb}
C {lab_pin.sym} 280 1780 0 0 {name=l108 lab=VBPC}
C {lab_pin.sym} 320 1810 0 1 {name=l109 lab=vg}
C {lab_pin.sym} 320 1780 0 1 {name=l110 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1780 0 0 {name=MPD1 w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1750 0 1 {name=l111 lab=vg}
C {lab_pin.sym} 580 1780 0 0 {name=l112 lab=vg}
C {lab_pin.sym} 620 1810 0 1 {name=l113 lab=vm}
C {lab_pin.sym} 620 1780 0 1 {name=l114 lab=VSS}
T {two diodes, the follower takes one back} 640 1820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1780 0 0 {name=MPD2 w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1750 0 1 {name=l115 lab=vm}
C {lab_pin.sym} 880 1780 0 0 {name=l116 lab=vm}
C {lab_pin.sym} 920 1810 0 1 {name=l117 lab=VSS}
C {lab_pin.sym} 920 1780 0 1 {name=l118 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 1780 0 0 {name=CVG model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1750 0 1 {name=l119 lab=vg}
C {lab_pin.sym} 1200 1810 0 1 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1780 0 0 {name=MPF w=16u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1750 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 1480 1780 0 0 {name=l122 lab=vg}
C {lab_pin.sym} 1520 1810 0 1 {name=l123 lab=VPRE}
C {lab_pin.sym} 1520 1780 0 1 {name=l124 lab=VSS}
T {follower sources the leg currents during the bit-line discharge} 1540 1820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1980 0 0 {name=MPT w=2u l=4u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1950 0 1 {name=l125 lab=VPRE}
C {lab_pin.sym} -20 1980 0 0 {name=l126 lab=IREF}
C {lab_pin.sym} 20 2010 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 20 1980 0 1 {name=l128 lab=VSS}
T {16 uA tail} 40 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 1980 0 0 {name=CPRE model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 300 1950 0 1 {name=l129 lab=VPRE}
C {lab_pin.sym} 300 2010 0 1 {name=l130 lab=VSS}
T {2 pF keeps the precharge droop common and small} 340 2020 0 0 0.2 0.2 {}
