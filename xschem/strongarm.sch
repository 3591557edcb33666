v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM comparator with SR latch} 0 -300 0 0 0.6 0.6 {}
C {ipin.sym} 0 -180 0 0 {name=p1 lab=INP}
C {ipin.sym} 140 -180 0 0 {name=p2 lab=INN}
C {ipin.sym} 280 -180 0 0 {name=p3 lab=SMP}
C {ipin.sym} 420 -180 0 0 {name=p4 lab=STB}
C {opin.sym} 560 -180 0 0 {name=p5 lab=Q}
C {iopin.sym} 700 -180 0 0 {name=p6 lab=VDD}
C {iopin.sym} 840 -180 0 0 {name=p7 lab=VSS}
T {Clock inverters} -60 10 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=MISP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=SMP}
C {lab_pin.sym} 20 130 0 1 {name=l3 lab=smpb}
C {lab_pin.sym} 20 100 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MISN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l5 lab=smpb}
C {lab_pin.sym} 280 100 0 0 {name=l6 lab=SMP}
C {lab_pin.sym} 320 130 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 320 100 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 100 0 0 {name=MITP w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 580 100 0 0 {name=l10 lab=STB}
C {lab_pin.sym} 620 130 0 1 {name=l11 lab=stbb}
C {lab_pin.sym} 620 100 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=MITN w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 1 {name=l13 lab=stbb}
C {lab_pin.sym} 880 100 0 0 {name=l14 lab=STB}
C {lab_pin.sym} 920 130 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 920 100 0 1 {name=l16 lab=VSS}
T {Sampling switches} -60 370 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 460 0 0 {name=MSP w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l17 lab=INP}
C {lab_pin.sym} -20 460 0 0 {name=l18 lab=smpb}
C {lab_pin.sym} 20 490 0 1 {name=l19 lab=gp}
C {lab_pin.sym} 20 460 0 1 {name=l20 lab=VSS}
T {opens before the strobe so kickback stays off the node} 40 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 460 0 0 {name=MSN w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 430 0 1 {name=l21 lab=INN}
C {lab_pin.sym} 280 460 0 0 {name=l22 lab=smpb}
C {lab_pin.sym} 320 490 0 1 {name=l23 lab=gn}
C {lab_pin.sym} 320 460 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 460 0 0 {name=CSP model=cap_cmim w=1.5u l=1.5u m=1 spiceprefix=X}
C {lab_pin.sym} 600 430 0 1 {name=l25 lab=gp}
C {lab_pin.sym} 600 490 0 1 {name=l26 lab=VSS}
T {3.5 fF holds the sample against kickback} 640 500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 460 0 0 {name=CSN model=cap_cmim w=1.5u l=1.5u m=1 spiceprefix=X}
C {lab_pin.sym} 900 430 0 1 {name=l27 lab=gn}
C {lab_pin.sym} 900 490 0 1 {name=l28 lab=VSS}
T {Reference-side dummies, so every sense node carries four inputs} -60 730 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 820 0 0 {name=ME1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 790 0 1 {name=l29 lab=INN}
C {lab_pin.sym} -20 820 0 0 {name=l30 lab=smpb}
C {lab_pin.sym} 20 850 0 1 {name=l31 lab=e1}
C {lab_pin.sym} 20 820 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 820 0 0 {name=ME2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 790 0 1 {name=l33 lab=INN}
C {lab_pin.sym} 280 820 0 0 {name=l34 lab=smpb}
C {lab_pin.sym} 320 850 0 1 {name=l35 lab=e2}
C {lab_pin.sym} 320 820 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 820 0 0 {name=ME3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 790 0 1 {name=l37 lab=INN}
C {lab_pin.sym} 580 820 0 0 {name=l38 lab=smpb}
C {lab_pin.sym} 620 850 0 1 {name=l39 lab=e3}
C {lab_pin.sym} 620 820 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 900 820 0 0 {name=CE1 model=cap_cmim w=1.5u l=1.5u m=1 spiceprefix=X}
C {lab_pin.sym} 900 790 0 1 {name=l41 lab=e1}
C {lab_pin.sym} 900 850 0 1 {name=l42 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 820 0 0 {name=CE2 model=cap_cmim w=1.5u l=1.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 790 0 1 {name=l43 lab=e2}
C {lab_pin.sym} 1200 850 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1500 820 0 0 {name=CE3 model=cap_cmim w=1.5u l=1.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 790 0 1 {name=l45 lab=e3}
C {lab_pin.sym} 1500 850 0 1 {name=l46 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1020 0 0 {name=MD1 w=2u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 990 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} -20 1020 0 0 {name=l48 lab=e1}
C {lab_pin.sym} 20 1050 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 20 1020 0 1 {name=l50 lab=VDD}
T {gate load of one input device} 40 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1020 0 0 {name=MD2 w=2u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 990 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 280 1020 0 0 {name=l52 lab=e2}
C {lab_pin.sym} 320 1050 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 320 1020 0 1 {name=l54 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1020 0 0 {name=MD3 w=2u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 990 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 580 1020 0 0 {name=l56 lab=e3}
C {lab_pin.sym} 620 1050 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 620 1020 0 1 {name=l58 lab=VDD}
T {Latch, PMOS input for nodes near ground} -60 1290 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1380 0 0 {name=MT w=8u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1350 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} -20 1380 0 0 {name=l60 lab=stbb}
C {lab_pin.sym} 20 1410 0 1 {name=l61 lab=t}
C {lab_pin.sym} 20 1380 0 1 {name=l62 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1380 0 0 {name=M1 w=2u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1350 0 1 {name=l63 lab=t}
C {lab_pin.sym} 280 1380 0 0 {name=l64 lab=gp}
C {lab_pin.sym} 320 1410 0 1 {name=l65 lab=x1}
C {lab_pin.sym} 320 1380 0 1 {name=l66 lab=VDD}
T {1 um2 inputs keep the node load small} 340 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1380 0 0 {name=M2 w=2u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1350 0 1 {name=l67 lab=t}
C {lab_pin.sym} 580 1380 0 0 {name=l68 lab=gn}
C {lab_pin.sym} 620 1410 0 1 {name=l69 lab=x2}
C {lab_pin.sym} 620 1380 0 1 {name=l70 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1380 0 0 {name=M3 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1350 0 1 {name=l71 lab=x1}
C {lab_pin.sym} 880 1380 0 0 {name=l72 lab=ob}
C {lab_pin.sym} 920 1410 0 1 {name=l73 lab=oa}
C {lab_pin.sym} 920 1380 0 1 {name=l74 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1380 0 0 {name=M4 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1350 0 1 {name=l75 lab=x2}
C {lab_pin.sym} 1180 1380 0 0 {name=l76 lab=oa}
C {lab_pin.sym} 1220 1410 0 1 {name=l77 lab=ob}
C {lab_pin.sym} 1220 1380 0 1 {name=l78 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1380 0 0 {name=M5 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1350 0 1 {name=l79 lab=oa}
C {lab_pin.sym} 1480 1380 0 0 {name=l80 lab=ob}
C {lab_pin.sym} 1520 1410 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 1520 1380 0 1 {name=l82 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1580 0 0 {name=M6 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1550 0 1 {name=l83 lab=ob}
C {lab_pin.sym} -20 1580 0 0 {name=l84 lab=oa}
C {lab_pin.sym} 20 1610 0 1 {name=l85 lab=VSS}
C {lab_pin.sym} 20 1580 0 1 {name=l86 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1580 0 0 {name=MR1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1550 0 1 {name=l87 lab=x1}
C {lab_pin.sym} 280 1580 0 0 {name=l88 lab=stbb}
C {lab_pin.sym} 320 1610 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 320 1580 0 1 {name=l90 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1580 0 0 {name=MR2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1550 0 1 {name=l91 lab=x2}
C {lab_pin.sym} 580 1580 0 0 {name=l92 lab=stbb}
C {lab_pin.sym} 620 1610 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} 620 1580 0 1 {name=l94 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1580 0 0 {name=MR3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1550 0 1 {name=l95 lab=oa}
C {lab_pin.sym} 880 1580 0 0 {name=l96 lab=stbb}
C {lab_pin.sym} 920 1610 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 920 1580 0 1 {name=l98 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1580 0 0 {name=MR4 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1550 0 1 {name=l99 lab=ob}
C {lab_pin.sym} 1180 1580 0 0 {name=l100 lab=stbb}
C {lab_pin.sym} 1220 1610 0 1 {name=l101 lab=VSS}
C {lab_pin.sym} 1220 1580 0 1 {name=l102 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1580 0 0 {name=MRT w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1550 0 1 {name=l159 lab=t}
C {lab_pin.sym} 1480 1580 0 0 {name=l160 lab=stbb}
C {lab_pin.sym} 1520 1610 0 1 {name=l161 lab=VSS}
C {lab_pin.sym} 1520 1580 0 1 {name=l162 lab=VSS}
T {holds the tail at ground between strobes, so input and dummy gates load the nodes alike} 1540 1620 0 0 0.2 0.2 {}
T {Output buffers, equal loads on both latch outputs} -60 1850 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1940 0 0 {name=MBAP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1910 0 1 {name=l103 lab=VDD}
C {lab_pin.sym} -20 1940 0 0 {name=l104 lab=oa}
C {lab_pin.sym} 20 1970 0 1 {name=l105 lab=sa}
C {lab_pin.sym} 20 1940 0 1 {name=l106 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1940 0 0 {name=MBAN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1910 0 1 {name=l107 lab=sa}
C {lab_pin.sym} 280 1940 0 0 {name=l108 lab=oa}
C {lab_pin.sym} 320 1970 0 1 {name=l109 lab=VSS}
C {lab_pin.sym} 320 1940 0 1 {name=l110 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1940 0 0 {name=MBBP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1910 0 1 {name=l111 lab=VDD}
C {lab_pin.sym} 580 1940 0 0 {name=l112 lab=ob}
C {lab_pin.sym} 620 1970 0 1 {name=l113 lab=sb}
C {lab_pin.sym} 620 1940 0 1 {name=l114 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1940 0 0 {name=MBBN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1910 0 1 {name=l115 lab=sb}
C {lab_pin.sym} 880 1940 0 0 {name=l116 lab=ob}
C {lab_pin.sym} 920 1970 0 1 {name=l117 lab=VSS}
C {lab_pin.sym} 920 1940 0 1 {name=l118 lab=VSS}
T {SR latch, set when INP is above INN} -60 2210 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2300 0 0 {name=MN1PA w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2270 0 1 {name=l119 lab=VDD}
C {lab_pin.sym} -20 2300 0 0 {name=l120 lab=sb}
C {lab_pin.sym} 20 2330 0 1 {name=l121 lab=q}
C {lab_pin.sym} 20 2300 0 1 {name=l122 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2300 0 0 {name=MN1PB w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2270 0 1 {name=l123 lab=VDD}
C {lab_pin.sym} 280 2300 0 0 {name=l124 lab=qb}
C {lab_pin.sym} 320 2330 0 1 {name=l125 lab=q}
C {lab_pin.sym} 320 2300 0 1 {name=l126 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2300 0 0 {name=MN1NA w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2270 0 1 {name=l127 lab=q}
C {lab_pin.sym} 580 2300 0 0 {name=l128 lab=sb}
C {lab_pin.sym} 620 2330 0 1 {name=l129 lab=n1}
C {lab_pin.sym} 620 2300 0 1 {name=l130 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2300 0 0 {name=MN1NB w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2270 0 1 {name=l131 lab=n1}
C {lab_pin.sym} 880 2300 0 0 {name=l132 lab=qb}
C {lab_pin.sym} 920 2330 0 1 {name=l133 lab=VSS}
C {lab_pin.sym} 920 2300 0 1 {name=l134 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2300 0 0 {name=MN2PA w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2270 0 1 {name=l135 lab=VDD}
C {lab_pin.sym} 1180 2300 0 0 {name=l136 lab=sa}
C {lab_pin.sym} 1220 2330 0 1 {name=l137 lab=qb}
C {lab_pin.sym} 1220 2300 0 1 {name=l138 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2300 0 0 {name=MN2PB w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2270 0 1 {name=l139 lab=VDD}
C {lab_pin.sym} 1480 2300 0 0 {name=l140 lab=q}
C {lab_pin.sym} 1520 2330 0 1 {name=l141 lab=qb}
C {lab_pin.sym} 1520 2300 0 1 {name=l142 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2500 0 0 {name=MN2NA w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2470 0 1 {name=l143 lab=qb}
C {lab_pin.sym} -20 2500 0 0 {name=l144 lab=sa}
C {lab_pin.sym} 20 2530 0 1 {name=l145 lab=n2}
C {lab_pin.sym} 20 2500 0 1 {name=l146 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2500 0 0 {name=MN2NB w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2470 0 1 {name=l147 lab=n2}
C {lab_pin.sym} 280 2500 0 0 {name=l148 lab=q}
C {lab_pin.sym} 320 2530 0 1 {name=l149 lab=VSS}
C {lab_pin.sym} 320 2500 0 1 {name=l150 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2500 0 0 {name=MOP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2470 0 1 {name=l151 lab=VDD}
C {lab_pin.sym} 580 2500 0 0 {name=l152 lab=qb}
C {lab_pin.sym} 620 2530 0 1 {name=l153 lab=Q}
C {lab_pin.sym} 620 2500 0 1 {name=l154 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2500 0 0 {name=MON w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2470 0 1 {name=l155 lab=Q}
C {lab_pin.sym} 880 2500 0 0 {name=l156 lab=qb}
C {lab_pin.sym} 920 2530 0 1 {name=l157 lab=VSS}
C {lab_pin.sym} 920 2500 0 1 {name=l158 lab=VSS}
