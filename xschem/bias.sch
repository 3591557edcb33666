v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Read and write bias} 0 -300 0 0 0.6 0.6 {}
C {iopin.sym} 0 -180 0 0 {name=p1 lab=IREF}
C {opin.sym} 280 -180 0 0 {name=p3 lab=VBP}
C {opin.sym} 420 -180 0 0 {name=p4 lab=VBPC}
C {opin.sym} 560 -180 0 0 {name=p5 lab=VCAS}
C {opin.sym} 700 -180 0 0 {name=p6 lab=VCLAMP}
C {opin.sym} 840 -180 0 0 {name=p7 lab=VPRE}
C {opin.sym} 980 -180 0 0 {name=p8 lab=VBN}
C {opin.sym} 1120 -180 0 0 {name=p9 lab=VR}
C {iopin.sym} 1260 -180 0 0 {name=p10 lab=VDD}
C {iopin.sym} 1400 -180 0 0 {name=p11 lab=VDDH}
C {iopin.sym} 1540 -180 0 0 {name=p12 lab=VSS}
T {Sense master diode, 2 uA} -60 10 0 0 0.4 0.4 {}
T {Strobe and comparator gate line} -60 1650 0 0 0.4 0.4 {}
T {Comparator reset level} -60 3000 0 0 0.4 0.4 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MR1 w=4u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l1 lab=ir}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=ir}
C {lab_pin.sym} 20 130 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l4 lab=VSS}
T {2 uA unit of every sense branch} 40 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=CIREF model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 1 {name=l21 lab=ir}
C {lab_pin.sym} 0 330 0 1 {name=l22 lab=VSS}
T {Bias PMOS line} -60 570 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=MNPB w=4u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l23 lab=pb}
C {lab_pin.sym} -20 660 0 0 {name=l24 lab=ir}
C {lab_pin.sym} 20 690 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 20 660 0 1 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 660 0 0 {name=MPB w=2u l=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 630 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 280 660 0 0 {name=l28 lab=pb}
C {lab_pin.sym} 320 690 0 1 {name=l29 lab=pb}
C {lab_pin.sym} 320 660 0 1 {name=l30 lab=VDD}
T {small, so the line charges fast at power-up} 340 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 660 0 0 {name=CPB model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 600 630 0 1 {name=l31 lab=pb}
C {lab_pin.sym} 600 690 0 1 {name=l32 lab=VDD}
T {Read current gate line} -60 930 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1020 0 0 {name=MNVBP1 w=4u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 990 0 1 {name=l33 lab=VBP}
C {lab_pin.sym} -20 1020 0 0 {name=l34 lab=ir}
C {lab_pin.sym} 20 1050 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 20 1020 0 1 {name=l36 lab=VSS}
T {4 uA, 2 units} 40 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1020 0 0 {name=MNVBP2 w=4u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 990 0 1 {name=l37 lab=VBP}
C {lab_pin.sym} 280 1020 0 0 {name=l38 lab=ir}
C {lab_pin.sym} 320 1050 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 320 1020 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1020 0 0 {name=MVS w=16u l=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 990 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 580 1020 0 0 {name=l42 lab=VBP}
C {lab_pin.sym} 620 1050 0 1 {name=l43 lab=vbs}
C {lab_pin.sym} 620 1020 0 1 {name=l44 lab=VDD}
T {copy of the leg source} 640 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1020 0 0 {name=MVC w=2u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 990 0 1 {name=l45 lab=vbs}
C {lab_pin.sym} 880 1020 0 0 {name=l46 lab=VBPC}
C {lab_pin.sym} 920 1050 0 1 {name=l47 lab=VBP}
C {lab_pin.sym} 920 1020 0 1 {name=l48 lab=VDD}
T {copy of the leg cascode, so the copy sees the leg's source-drain voltage} 940 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1020 0 0 {name=CVBP model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 990 0 1 {name=l49 lab=VBP}
C {lab_pin.sym} 1200 1050 0 1 {name=l50 lab=VDD}
T {Cascode gate line} -60 1290 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1380 0 0 {name=MNBPC w=4u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1350 0 1 {name=l51 lab=VBPC}
C {lab_pin.sym} -20 1380 0 0 {name=l52 lab=ir}
C {lab_pin.sym} 20 1410 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 20 1380 0 1 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1380 0 0 {name=MBPC w=0.9u l=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1350 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 280 1380 0 0 {name=l56 lab=VBPC}
C {lab_pin.sym} 320 1410 0 1 {name=l57 lab=VBPC}
C {lab_pin.sym} 320 1380 0 1 {name=l58 lab=VDD}
T {weak diode sets VBPC well below VBP} 340 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 1380 0 0 {name=CVBPC model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 600 1350 0 1 {name=l59 lab=VBPC}
C {lab_pin.sym} 600 1410 0 1 {name=l60 lab=VDD}
T {absorbs the leg cascode gate charge at each IREN edge} 640 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1740 0 0 {name=MPBN w=2u l=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1710 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} -20 1740 0 0 {name=l62 lab=pb}
C {lab_pin.sym} 20 1770 0 1 {name=l63 lab=VBN}
C {lab_pin.sym} 20 1740 0 1 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1740 0 0 {name=MBN w=2u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1710 0 1 {name=l65 lab=VBN}
C {lab_pin.sym} 280 1740 0 0 {name=l66 lab=VBN}
C {lab_pin.sym} 320 1770 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 320 1740 0 1 {name=l68 lab=VSS}
T {2 uA unit of the consumers} 340 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 1740 0 0 {name=CVBN model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 600 1710 0 1 {name=l69 lab=VBN}
C {lab_pin.sym} 600 1770 0 1 {name=l70 lab=VSS}
T {NMOS cascode gate line} -60 2010 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2100 0 0 {name=MPCAS w=2u l=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2070 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} -20 2100 0 0 {name=l72 lab=pb}
C {lab_pin.sym} 20 2130 0 1 {name=l73 lab=VCAS}
C {lab_pin.sym} 20 2100 0 1 {name=l74 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 2100 0 0 {name=MCASD w=10u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2070 0 1 {name=l75 lab=VCAS}
C {lab_pin.sym} 280 2100 0 0 {name=l76 lab=VCAS}
C {lab_pin.sym} 320 2130 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 320 2100 0 1 {name=l78 lab=VSS}
T {thick-oxide diode tracks the clamp and sits about 0.37 V above VCLAMP} 340 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 2100 0 0 {name=CVCAS model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 600 2070 0 1 {name=l79 lab=VCAS}
C {lab_pin.sym} 600 2130 0 1 {name=l80 lab=VSS}
T {VCLAMP replica leg, 7 uA} -60 2370 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2460 0 0 {name=MPCL w=6u l=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2430 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} -20 2460 0 0 {name=l82 lab=pb}
C {lab_pin.sym} 20 2490 0 1 {name=l83 lab=VCLAMP}
C {lab_pin.sym} 20 2460 0 1 {name=l84 lab=VDD}
T {3 units, about 6.6 uA} 40 2500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2460 0 0 {name=MRNC w=2u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2430 0 1 {name=l85 lab=VCLAMP}
C {lab_pin.sym} 280 2460 0 0 {name=l86 lab=VCAS}
C {lab_pin.sym} 320 2490 0 1 {name=l87 lab=rd}
C {lab_pin.sym} 320 2460 0 1 {name=l88 lab=VSS}
T {replica cascode} 340 2500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2460 0 0 {name=MRCL w=75u l=2u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2430 0 1 {name=l89 lab=rd}
C {lab_pin.sym} 580 2460 0 0 {name=l90 lab=VCLAMP}
C {lab_pin.sym} 620 2490 0 1 {name=l91 lab=r1}
C {lab_pin.sym} 620 2460 0 1 {name=l92 lab=VSS}
T {replica clamp} 640 2500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 2460 0 0 {name=MRISO w=8u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2430 0 1 {name=l93 lab=r1}
C {lab_pin.sym} 880 2460 0 0 {name=l94 lab=VDDH}
C {lab_pin.sym} 920 2490 0 1 {name=l95 lab=r2}
C {lab_pin.sym} 920 2460 0 1 {name=l96 lab=VSS}
T {replica isolation device} 940 2500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2460 0 0 {name=MRCSB w=8u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2430 0 1 {name=l97 lab=r2}
C {lab_pin.sym} 1180 2460 0 0 {name=l98 lab=VDDH}
C {lab_pin.sym} 1220 2490 0 1 {name=l99 lab=r3}
C {lab_pin.sym} 1220 2460 0 1 {name=l100 lab=VSS}
T {replica BL column switch} 1240 2500 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2660 0 0 {name=RREP w=1u l=38.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2630 0 1 {name=l101 lab=r3}
C {lab_pin.sym} 0 2690 0 1 {name=l102 lab=r4}
T {10 kohm, about 0.07 V at the replica current} 40 2700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 2660 0 0 {name=MRACC w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2630 0 1 {name=l103 lab=r4}
C {lab_pin.sym} 280 2660 0 0 {name=l104 lab=VDDH}
C {lab_pin.sym} 320 2690 0 1 {name=l105 lab=r5}
C {lab_pin.sym} 320 2660 0 1 {name=l106 lab=VSS}
T {replica access device} 340 2700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2660 0 0 {name=MRCSS w=8u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2630 0 1 {name=l107 lab=r5}
C {lab_pin.sym} 580 2660 0 0 {name=l108 lab=VDDH}
C {lab_pin.sym} 620 2690 0 1 {name=l109 lab=r6}
C {lab_pin.sym} 620 2660 0 1 {name=l110 lab=VSS}
T {replica SL column switch} 640 2700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 2660 0 0 {name=MRRET w=36u l=0.45u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2630 0 1 {name=l111 lab=r6}
C {lab_pin.sym} 880 2660 0 0 {name=l112 lab=VDDH}
C {lab_pin.sym} 920 2690 0 1 {name=l113 lab=VSS}
C {lab_pin.sym} 920 2660 0 1 {name=l114 lab=VSS}
T {replica read return} 940 2700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 2660 0 0 {name=CCL model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 2630 0 1 {name=l115 lab=VCLAMP}
C {lab_pin.sym} 1200 2690 0 1 {name=l116 lab=VSS}
T {Precharge level} -60 2930 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3020 0 0 {name=MNQ w=4u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2990 0 1 {name=l117 lab=q}
C {lab_pin.sym} -20 3020 0 0 {name=l118 lab=ir}
C {lab_pin.sym} 20 3050 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 20 3020 0 1 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 3020 0 0 {name=MPQ w=0.5u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2990 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 280 3020 0 0 {name=l122 lab=q}
C {lab_pin.sym} 320 3050 0 1 {name=l123 lab=q}
C {lab_pin.sym} 320 3020 0 1 {name=l124 lab=VDD}
T {weak diode} 340 3060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3020 0 0 {name=MPT w=8u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2990 0 1 {name=l125 lab=t}
C {lab_pin.sym} 580 3020 0 0 {name=l126 lab=q}
C {lab_pin.sym} 620 3050 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 620 3020 0 1 {name=l128 lab=t}
T {takes the diode's threshold back, so t sits a fixed overdrive below VDD} 640 3060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 3020 0 0 {name=MPG w=2u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2990 0 1 {name=l129 lab=VDDH}
C {lab_pin.sym} 880 3020 0 0 {name=l130 lab=ph}
C {lab_pin.sym} 920 3050 0 1 {name=l131 lab=vg}
C {lab_pin.sym} 920 3020 0 1 {name=l132 lab=VDDH}
T {from VDDH, because vg sits above VDD at slow} 940 3060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3020 0 0 {name=MNR w=20u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2990 0 1 {name=l133 lab=vg}
C {lab_pin.sym} 1180 3020 0 0 {name=l134 lab=vg}
C {lab_pin.sym} 1220 3050 0 1 {name=l135 lab=t}
C {lab_pin.sym} 1220 3020 0 1 {name=l136 lab=VSS}
T {copy of MNF at its current density} 1240 3060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3220 0 0 {name=MNF w=40u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3190 0 1 {name=l137 lab=VDD}
C {lab_pin.sym} -20 3220 0 0 {name=l138 lab=vg}
C {lab_pin.sym} 20 3250 0 1 {name=l139 lab=VPRE}
C {lab_pin.sym} 20 3220 0 1 {name=l140 lab=VSS}
T {sources the clamp currents} 40 3260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 3220 0 0 {name=MPF w=16u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 3190 0 1 {name=l141 lab=VPRE}
C {lab_pin.sym} 280 3220 0 0 {name=l142 lab=q}
C {lab_pin.sym} 320 3250 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 320 3220 0 1 {name=l144 lab=VPRE}
T {sinks the read currents} 340 3260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 3220 0 0 {name=CVG model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 600 3190 0 1 {name=l145 lab=vg}
C {lab_pin.sym} 600 3250 0 1 {name=l146 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 900 3220 0 0 {name=CQ model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 900 3190 0 1 {name=l147 lab=q}
C {lab_pin.sym} 900 3250 0 1 {name=l148 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1200 3220 0 0 {name=CVPRE model=cap_cmim w=24u l=24u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 3190 0 1 {name=l149 lab=VPRE}
C {lab_pin.sym} 1200 3250 0 1 {name=l150 lab=VSS}
T {Precharge follower gate feed on VDDH} -60 3490 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3580 0 0 {name=MNW1 w=4u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3550 0 1 {name=l151 lab=wc}
C {lab_pin.sym} -20 3580 0 0 {name=l152 lab=ir}
C {lab_pin.sym} 20 3610 0 1 {name=l153 lab=VSS}
C {lab_pin.sym} 20 3580 0 1 {name=l154 lab=VSS}
T {4 uA, 2 units} 40 3620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3580 0 0 {name=MNW2 w=4u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 3550 0 1 {name=l155 lab=wc}
C {lab_pin.sym} 280 3580 0 0 {name=l156 lab=ir}
C {lab_pin.sym} 320 3610 0 1 {name=l157 lab=VSS}
C {lab_pin.sym} 320 3580 0 1 {name=l158 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 3580 0 0 {name=MHC w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 3550 0 1 {name=l159 lab=ph}
C {lab_pin.sym} 580 3580 0 0 {name=l160 lab=VDD}
C {lab_pin.sym} 620 3610 0 1 {name=l161 lab=wc}
C {lab_pin.sym} 620 3580 0 1 {name=l162 lab=VSS}
T {keeps VDDH off the thin-oxide sinks} 640 3620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 3580 0 0 {name=MPH1 w=2u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 3550 0 1 {name=l163 lab=VDDH}
C {lab_pin.sym} 880 3580 0 0 {name=l164 lab=ph}
C {lab_pin.sym} 920 3610 0 1 {name=l165 lab=ph}
C {lab_pin.sym} 920 3580 0 1 {name=l166 lab=VDDH}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 3580 0 0 {name=MPH2 w=2u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 3550 0 1 {name=l167 lab=VDDH}
C {lab_pin.sym} 1180 3580 0 0 {name=l168 lab=ph}
C {lab_pin.sym} 1220 3610 0 1 {name=l169 lab=ph}
C {lab_pin.sym} 1220 3580 0 1 {name=l170 lab=VDDH}
T {IREF pin diode} 40 3820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3980 0 0 {name=MW1 w=1u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3950 0 1 {name=l191 lab=IREF}
C {lab_pin.sym} -20 3980 0 0 {name=l192 lab=IREF}
C {lab_pin.sym} 20 4010 0 1 {name=l193 lab=VSS}
C {lab_pin.sym} 20 3980 0 1 {name=l194 lab=VSS}
T {5 units of 2 uA, the write driver's gate line, 1u/2u like its sinks} 40 4020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 3980 0 0 {name=MW2 w=1u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 3950 0 1 {name=l195 lab=IREF}
C {lab_pin.sym} 280 3980 0 0 {name=l196 lab=IREF}
C {lab_pin.sym} 320 4010 0 1 {name=l197 lab=VSS}
C {lab_pin.sym} 320 3980 0 1 {name=l198 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 3980 0 0 {name=MW3 w=1u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 3950 0 1 {name=l199 lab=IREF}
C {lab_pin.sym} 580 3980 0 0 {name=l200 lab=IREF}
C {lab_pin.sym} 620 4010 0 1 {name=l201 lab=VSS}
C {lab_pin.sym} 620 3980 0 1 {name=l202 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 3980 0 0 {name=MW4 w=1u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 3950 0 1 {name=l203 lab=IREF}
C {lab_pin.sym} 880 3980 0 0 {name=l204 lab=IREF}
C {lab_pin.sym} 920 4010 0 1 {name=l205 lab=VSS}
C {lab_pin.sym} 920 3980 0 1 {name=l206 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 3980 0 0 {name=MW5 w=1u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3950 0 1 {name=l207 lab=IREF}
C {lab_pin.sym} 1180 3980 0 0 {name=l208 lab=IREF}
C {lab_pin.sym} 1220 4010 0 1 {name=l209 lab=VSS}
C {lab_pin.sym} 1220 3980 0 1 {name=l210 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 4180 0 0 {name=CIW model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 0 4150 0 1 {name=l211 lab=IREF}
C {lab_pin.sym} 0 4210 0 1 {name=l212 lab=VSS}
T {holds the pin's gate line against the driver edges} 40 4220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3090 0 0 {name=MPVR w=2u l=1.5u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3060 0 1 {name=l301 lab=VDD}
C {lab_pin.sym} -20 3090 0 0 {name=l302 lab=pb}
C {lab_pin.sym} 20 3120 0 1 {name=l303 lab=VR}
C {lab_pin.sym} 20 3090 0 1 {name=l304 lab=VDD}
T {8 uA} 40 3130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3090 0 0 {name=MVR w=8u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 3060 0 1 {name=l305 lab=VR}
C {lab_pin.sym} 280 3090 0 0 {name=l306 lab=VR}
C {lab_pin.sym} 320 3120 0 1 {name=l307 lab=VSS}
C {lab_pin.sym} 320 3090 0 1 {name=l308 lab=VSS}
T {about 0.3 V, the comparators' input level after reset} 340 3130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 3090 0 0 {name=CVR model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 600 3060 0 1 {name=l309 lab=VR}
C {lab_pin.sym} 600 3120 0 1 {name=l310 lab=VSS}
T {1 pF takes the reset charge of twenty input gates} 640 3130 0 0 0.2 0.2 {}
T {Sense reference, a branch of its own} -60 4400 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 4490 0 0 {name=MSU w=1u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4460 0 1 {name=l401 lab=pm}
C {lab_pin.sym} -20 4490 0 0 {name=l402 lab=IREF}
C {lab_pin.sym} 20 4520 0 1 {name=l403 lab=VSS}
C {lab_pin.sym} 20 4490 0 1 {name=l404 lab=VSS}
T {one unit of the pin's diode, 2 uA, so the write driver's mirrors on IREF never carry the sense bias} 40 4530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 4490 0 0 {name=MPM w=2u l=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 4460 0 1 {name=l405 lab=VDD}
C {lab_pin.sym} 280 4490 0 0 {name=l406 lab=pm}
C {lab_pin.sym} 320 4520 0 1 {name=l407 lab=pm}
C {lab_pin.sym} 320 4490 0 1 {name=l408 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 4490 0 0 {name=MPR w=2u l=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 4460 0 1 {name=l409 lab=VDD}
C {lab_pin.sym} 580 4490 0 0 {name=l410 lab=pm}
C {lab_pin.sym} 620 4520 0 1 {name=l411 lab=ir}
C {lab_pin.sym} 620 4490 0 1 {name=l412 lab=VDD}
T {2 uA into the sense master diode} 640 4530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 4490 0 0 {name=CPM model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 900 4460 0 1 {name=l413 lab=pm}
C {lab_pin.sym} 900 4520 0 1 {name=l414 lab=VDD}
