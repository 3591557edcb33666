v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Window comparator} 0 -300 0 0 0.6 0.6 {}
C {ipin.sym} 0 -180 0 0 {name=p1 lab=INP}
C {ipin.sym} 140 -180 0 0 {name=p2 lab=INN}
C {ipin.sym} 280 -180 0 0 {name=p3 lab=AZ}
C {ipin.sym} 420 -180 0 0 {name=p4 lab=STB}
C {ipin.sym} 560 -180 0 0 {name=p5 lab=LD}
C {ipin.sym} 700 -180 0 0 {name=p6 lab=VR}
C {opin.sym} 840 -180 0 0 {name=p7 lab=Q}
C {opin.sym} 980 -180 0 0 {name=p8 lab=DONE}
C {iopin.sym} 1120 -180 0 0 {name=p9 lab=VDD}
C {iopin.sym} 1260 -180 0 0 {name=p10 lab=VSS}
T {Coupling and reset} -60 10 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 100 0 0 {name=CCP model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
C {lab_pin.sym} 0 70 0 1 {name=l1 lab=INP}
C {lab_pin.sym} 0 130 0 1 {name=l2 lab=gp}
T {10 fF, so the input pair sees only the development since the reset} 40 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 100 0 0 {name=CCN model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
C {lab_pin.sym} 300 70 0 1 {name=l3 lab=INN}
C {lab_pin.sym} 300 130 0 1 {name=l4 lab=gn}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MZP w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l5 lab=gp}
C {lab_pin.sym} 580 100 0 0 {name=l6 lab=AZ}
C {lab_pin.sym} 620 130 0 1 {name=l7 lab=VR}
C {lab_pin.sym} 620 100 0 1 {name=l8 lab=VSS}
T {both gates reset to the one VR node, so its level sets no offset} 640 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=MZN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 1 {name=l9 lab=gn}
C {lab_pin.sym} 880 100 0 0 {name=l10 lab=AZ}
C {lab_pin.sym} 920 130 0 1 {name=l11 lab=VR}
C {lab_pin.sym} 920 100 0 1 {name=l12 lab=VSS}
T {StrongARM} -60 370 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 460 0 0 {name=MPS w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} -20 460 0 0 {name=l14 lab=STB}
C {lab_pin.sym} 20 490 0 1 {name=l15 lab=stbb}
C {lab_pin.sym} 20 460 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 460 0 0 {name=MNS w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 430 0 1 {name=l17 lab=stbb}
C {lab_pin.sym} 280 460 0 0 {name=l18 lab=STB}
C {lab_pin.sym} 320 490 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 320 460 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 460 0 0 {name=MT w=8u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 430 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 580 460 0 0 {name=l22 lab=stbb}
C {lab_pin.sym} 620 490 0 1 {name=l23 lab=t}
C {lab_pin.sym} 620 460 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 460 0 0 {name=M1 w=2u l=0.26u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 430 0 1 {name=l25 lab=t}
C {lab_pin.sym} 880 460 0 0 {name=l26 lab=gp}
C {lab_pin.sym} 920 490 0 1 {name=l27 lab=x1}
C {lab_pin.sym} 920 460 0 1 {name=l28 lab=VDD}
T {PMOS inputs near 0.3 V keep their drive at slow and take the falling drift} 940 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 460 0 0 {name=M2 w=2u l=0.26u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 430 0 1 {name=l29 lab=t}
C {lab_pin.sym} 1180 460 0 0 {name=l30 lab=gn}
C {lab_pin.sym} 1220 490 0 1 {name=l31 lab=x2}
C {lab_pin.sym} 1220 460 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=M3 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l33 lab=x1}
C {lab_pin.sym} -20 700 0 0 {name=l34 lab=ob}
C {lab_pin.sym} 20 730 0 1 {name=l35 lab=oa}
C {lab_pin.sym} 20 700 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 700 0 0 {name=M4 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 670 0 1 {name=l37 lab=x2}
C {lab_pin.sym} 280 700 0 0 {name=l38 lab=oa}
C {lab_pin.sym} 320 730 0 1 {name=l39 lab=ob}
C {lab_pin.sym} 320 700 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 700 0 0 {name=M5 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 670 0 1 {name=l41 lab=oa}
C {lab_pin.sym} 580 700 0 0 {name=l42 lab=ob}
C {lab_pin.sym} 620 730 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 620 700 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 700 0 0 {name=M6 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 670 0 1 {name=l45 lab=ob}
C {lab_pin.sym} 880 700 0 0 {name=l46 lab=oa}
C {lab_pin.sym} 920 730 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 920 700 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 700 0 0 {name=MR1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 670 0 1 {name=l49 lab=x1}
C {lab_pin.sym} 1180 700 0 0 {name=l50 lab=stbb}
C {lab_pin.sym} 1220 730 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1220 700 0 1 {name=l52 lab=VSS}
T {reset low while STB is low} 1240 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 940 0 0 {name=MR2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 910 0 1 {name=l53 lab=x2}
C {lab_pin.sym} -20 940 0 0 {name=l54 lab=stbb}
C {lab_pin.sym} 20 970 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 20 940 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 940 0 0 {name=MR3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 910 0 1 {name=l57 lab=oa}
C {lab_pin.sym} 280 940 0 0 {name=l58 lab=stbb}
C {lab_pin.sym} 320 970 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 320 940 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 940 0 0 {name=MR4 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 910 0 1 {name=l61 lab=ob}
C {lab_pin.sym} 580 940 0 0 {name=l62 lab=stbb}
C {lab_pin.sym} 620 970 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 620 940 0 1 {name=l64 lab=VSS}
T {Decided} -60 1210 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=MPA w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} -20 1300 0 0 {name=l66 lab=oa}
C {lab_pin.sym} 20 1330 0 1 {name=l67 lab=oab}
C {lab_pin.sym} 20 1300 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1300 0 0 {name=MNA w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1270 0 1 {name=l69 lab=oab}
C {lab_pin.sym} 280 1300 0 0 {name=l70 lab=oa}
C {lab_pin.sym} 320 1330 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 320 1300 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1300 0 0 {name=MPB w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1270 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 580 1300 0 0 {name=l74 lab=ob}
C {lab_pin.sym} 620 1330 0 1 {name=l75 lab=obb}
C {lab_pin.sym} 620 1300 0 1 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1300 0 0 {name=MNB w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1270 0 1 {name=l77 lab=obb}
C {lab_pin.sym} 880 1300 0 0 {name=l78 lab=ob}
C {lab_pin.sym} 920 1330 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 920 1300 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1300 0 0 {name=MPDA w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1270 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 1180 1300 0 0 {name=l82 lab=oab}
C {lab_pin.sym} 1220 1330 0 1 {name=l83 lab=DONE}
C {lab_pin.sym} 1220 1300 0 1 {name=l84 lab=VDD}
T {high once either side has risen} 1240 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1540 0 0 {name=MPDB w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1510 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} -20 1540 0 0 {name=l86 lab=obb}
C {lab_pin.sym} 20 1570 0 1 {name=l87 lab=DONE}
C {lab_pin.sym} 20 1540 0 1 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1540 0 0 {name=MNDA w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1510 0 1 {name=l89 lab=DONE}
C {lab_pin.sym} 280 1540 0 0 {name=l90 lab=oab}
C {lab_pin.sym} 320 1570 0 1 {name=l91 lab=dm}
C {lab_pin.sym} 320 1540 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1540 0 0 {name=MNDB w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1510 0 1 {name=l93 lab=dm}
C {lab_pin.sym} 580 1540 0 0 {name=l94 lab=obb}
C {lab_pin.sym} 620 1570 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 620 1540 0 1 {name=l96 lab=VSS}
T {Latch, loaded only while LD is high} -60 1810 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1900 0 0 {name=MPSA w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1870 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} -20 1900 0 0 {name=l98 lab=LD}
C {lab_pin.sym} 20 1930 0 1 {name=l99 lab=sn}
C {lab_pin.sym} 20 1900 0 1 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1900 0 0 {name=MPSB w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1870 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 280 1900 0 0 {name=l102 lab=ob}
C {lab_pin.sym} 320 1930 0 1 {name=l103 lab=sn}
C {lab_pin.sym} 320 1900 0 1 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1900 0 0 {name=MNSA w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1870 0 1 {name=l105 lab=sn}
C {lab_pin.sym} 580 1900 0 0 {name=l106 lab=LD}
C {lab_pin.sym} 620 1930 0 1 {name=l107 lab=sm}
C {lab_pin.sym} 620 1900 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1900 0 0 {name=MNSB w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1870 0 1 {name=l109 lab=sm}
C {lab_pin.sym} 880 1900 0 0 {name=l110 lab=ob}
C {lab_pin.sym} 920 1930 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 920 1900 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1900 0 0 {name=MPRA w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1870 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 1180 1900 0 0 {name=l114 lab=LD}
C {lab_pin.sym} 1220 1930 0 1 {name=l115 lab=rn}
C {lab_pin.sym} 1220 1900 0 1 {name=l116 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2140 0 0 {name=MPRB w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2110 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} -20 2140 0 0 {name=l118 lab=oa}
C {lab_pin.sym} 20 2170 0 1 {name=l119 lab=rn}
C {lab_pin.sym} 20 2140 0 1 {name=l120 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2140 0 0 {name=MNRA w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2110 0 1 {name=l121 lab=rn}
C {lab_pin.sym} 280 2140 0 0 {name=l122 lab=LD}
C {lab_pin.sym} 320 2170 0 1 {name=l123 lab=rm}
C {lab_pin.sym} 320 2140 0 1 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2140 0 0 {name=MNRB w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2110 0 1 {name=l125 lab=rm}
C {lab_pin.sym} 580 2140 0 0 {name=l126 lab=oa}
C {lab_pin.sym} 620 2170 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 620 2140 0 1 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2140 0 0 {name=MPQA w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2110 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 880 2140 0 0 {name=l130 lab=sn}
C {lab_pin.sym} 920 2170 0 1 {name=l131 lab=qi}
C {lab_pin.sym} 920 2140 0 1 {name=l132 lab=VDD}
T {holds while LD is low, so an undecided comparator leaves the last read} 940 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2140 0 0 {name=MPQB w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2110 0 1 {name=l133 lab=VDD}
C {lab_pin.sym} 1180 2140 0 0 {name=l134 lab=qb}
C {lab_pin.sym} 1220 2170 0 1 {name=l135 lab=qi}
C {lab_pin.sym} 1220 2140 0 1 {name=l136 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2380 0 0 {name=MNQA w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2350 0 1 {name=l137 lab=qi}
C {lab_pin.sym} -20 2380 0 0 {name=l138 lab=sn}
C {lab_pin.sym} 20 2410 0 1 {name=l139 lab=qm}
C {lab_pin.sym} 20 2380 0 1 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2380 0 0 {name=MNQB w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2350 0 1 {name=l141 lab=qm}
C {lab_pin.sym} 280 2380 0 0 {name=l142 lab=qb}
C {lab_pin.sym} 320 2410 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 320 2380 0 1 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2380 0 0 {name=MPQBA w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2350 0 1 {name=l145 lab=VDD}
C {lab_pin.sym} 580 2380 0 0 {name=l146 lab=rn}
C {lab_pin.sym} 620 2410 0 1 {name=l147 lab=qb}
C {lab_pin.sym} 620 2380 0 1 {name=l148 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2380 0 0 {name=MPQBB w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2350 0 1 {name=l149 lab=VDD}
C {lab_pin.sym} 880 2380 0 0 {name=l150 lab=qi}
C {lab_pin.sym} 920 2410 0 1 {name=l151 lab=qb}
C {lab_pin.sym} 920 2380 0 1 {name=l152 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2380 0 0 {name=MNQBA w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2350 0 1 {name=l153 lab=qb}
C {lab_pin.sym} 1180 2380 0 0 {name=l154 lab=rn}
C {lab_pin.sym} 1220 2410 0 1 {name=l155 lab=qbm}
C {lab_pin.sym} 1220 2380 0 1 {name=l156 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2620 0 0 {name=MNQBB w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2590 0 1 {name=l157 lab=qbm}
C {lab_pin.sym} -20 2620 0 0 {name=l158 lab=qi}
C {lab_pin.sym} 20 2650 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 20 2620 0 1 {name=l160 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2620 0 0 {name=MPO w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2590 0 1 {name=l161 lab=VDD}
C {lab_pin.sym} 280 2620 0 0 {name=l162 lab=qb}
C {lab_pin.sym} 320 2650 0 1 {name=l163 lab=Q}
C {lab_pin.sym} 320 2620 0 1 {name=l164 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2620 0 0 {name=MNO w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2590 0 1 {name=l165 lab=Q}
C {lab_pin.sym} 580 2620 0 0 {name=l166 lab=qb}
C {lab_pin.sym} 620 2650 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 620 2620 0 1 {name=l168 lab=VSS}
