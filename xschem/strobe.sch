v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Read strobe} 0 -300 0 0 0.6 0.6 {}
C {ipin.sym} 0 -180 0 0 {name=p1 lab=SEN}
C {ipin.sym} 140 -180 0 0 {name=p2 lab=VBN}
C {ipin.sym} 280 -180 0 0 {name=p3 lab=WLUP}
C {ipin.sym} 420 -180 0 0 {name=p4 lab=DONE0}
C {ipin.sym} 560 -180 0 0 {name=p5 lab=DONE1}
C {ipin.sym} 700 -180 0 0 {name=p6 lab=DONE2}
C {ipin.sym} 840 -180 0 0 {name=p7 lab=DONE3}
C {opin.sym} 980 -180 0 0 {name=p8 lab=WLGO}
C {opin.sym} 1120 -180 0 0 {name=p9 lab=PBL}
C {opin.sym} 1260 -180 0 0 {name=p10 lab=PRE}
C {opin.sym} 1400 -180 0 0 {name=p11 lab=AZ}
C {opin.sym} 1540 -180 0 0 {name=p12 lab=STB0}
C {opin.sym} 1680 -180 0 0 {name=p13 lab=STB12}
C {opin.sym} 1820 -180 0 0 {name=p14 lab=STB3}
C {opin.sym} 1960 -180 0 0 {name=p15 lab=LD}
C {iopin.sym} 2100 -180 0 0 {name=p16 lab=VDD}
C {iopin.sym} 2240 -180 0 0 {name=p17 lab=VSS}
T {Word-line tap} -60 10 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=MPSB w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=SEN}
C {lab_pin.sym} 20 130 0 1 {name=l3 lab=senb}
C {lab_pin.sym} 20 100 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MNSB w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l5 lab=senb}
C {lab_pin.sym} 280 100 0 0 {name=l6 lab=SEN}
C {lab_pin.sym} 320 130 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 320 100 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 100 0 0 {name=MWR w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 580 100 0 0 {name=l10 lab=SEN}
C {lab_pin.sym} 620 130 0 1 {name=l11 lab=wx}
C {lab_pin.sym} 620 100 0 1 {name=l12 lab=VDD}
T {resets the ramp while the input is low} 640 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=MWS w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 1 {name=l13 lab=wx}
C {lab_pin.sym} 880 100 0 0 {name=l14 lab=SEN}
C {lab_pin.sym} 920 130 0 1 {name=l15 lab=wn}
C {lab_pin.sym} 920 100 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=MWI w=2u l=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 1 {name=l17 lab=wn}
C {lab_pin.sym} 1180 100 0 0 {name=l18 lab=VBN}
C {lab_pin.sym} 1220 130 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1220 100 0 1 {name=l20 lab=VSS}
T {8 uA from VBN} 1240 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 340 0 0 {name=CW model=cap_cmim w=1.9u l=1.9u m=1 spiceprefix=X}
C {lab_pin.sym} 0 310 0 1 {name=l21 lab=wx}
C {lab_pin.sym} 0 370 0 1 {name=l22 lab=VSS}
T {sets when the word line may rise} 40 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 340 0 0 {name=MWDP w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 310 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 280 340 0 0 {name=l24 lab=wx}
C {lab_pin.sym} 320 370 0 1 {name=l25 lab=wb}
C {lab_pin.sym} 320 340 0 1 {name=l26 lab=VDD}
T {weak pull-up puts the threshold near the NMOS threshold, which tracks the slow corner} 340 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 340 0 0 {name=MWDN w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 310 0 1 {name=l27 lab=wb}
C {lab_pin.sym} 580 340 0 0 {name=l28 lab=wx}
C {lab_pin.sym} 620 370 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 620 340 0 1 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 340 0 0 {name=MPWK w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 310 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 880 340 0 0 {name=l32 lab=wb}
C {lab_pin.sym} 920 370 0 1 {name=l33 lab=wc}
C {lab_pin.sym} 920 340 0 1 {name=l34 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 340 0 0 {name=MNWK w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 310 0 1 {name=l35 lab=wc}
C {lab_pin.sym} 1180 340 0 0 {name=l36 lab=wb}
C {lab_pin.sym} 1220 370 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 1220 340 0 1 {name=l38 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 580 0 0 {name=MPWY w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} -20 580 0 0 {name=l40 lab=wc}
C {lab_pin.sym} 20 610 0 1 {name=l41 lab=wlraw}
C {lab_pin.sym} 20 580 0 1 {name=l42 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 580 0 0 {name=MNWY w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 550 0 1 {name=l43 lab=wlraw}
C {lab_pin.sym} 280 580 0 0 {name=l44 lab=wc}
C {lab_pin.sym} 320 610 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 320 580 0 1 {name=l46 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 580 0 0 {name=MPWB1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 550 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 580 580 0 0 {name=l48 lab=wlraw}
C {lab_pin.sym} 620 610 0 1 {name=l49 lab=wlrawb}
C {lab_pin.sym} 620 580 0 1 {name=l50 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 580 0 0 {name=MNWB1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 550 0 1 {name=l51 lab=wlrawb}
C {lab_pin.sym} 880 580 0 0 {name=l52 lab=wlraw}
C {lab_pin.sym} 920 610 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 920 580 0 1 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 580 0 0 {name=MPWB2 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 550 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 1180 580 0 0 {name=l56 lab=wlrawb}
C {lab_pin.sym} 1220 610 0 1 {name=l57 lab=WLGO}
C {lab_pin.sym} 1220 580 0 1 {name=l58 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 820 0 0 {name=MNWB2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 790 0 1 {name=l59 lab=WLGO}
C {lab_pin.sym} -20 820 0 0 {name=l60 lab=wlrawb}
C {lab_pin.sym} 20 850 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 20 820 0 1 {name=l62 lab=VSS}
T {Replica word line back to VDD} -60 1090 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1180 0 0 {name=MWU w=0.6u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1150 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} -20 1180 0 0 {name=l64 lab=WLUP}
C {lab_pin.sym} 20 1210 0 1 {name=l65 lab=wu}
C {lab_pin.sym} 20 1180 0 1 {name=l66 lab=VSS}
T {thick oxide takes the VDDH swing and passes VDD once the line is past VDD plus a threshold} 40 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1180 0 0 {name=MWD w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1150 0 1 {name=l67 lab=wu}
C {lab_pin.sym} 280 1180 0 0 {name=l68 lab=senb}
C {lab_pin.sym} 320 1210 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 320 1180 0 1 {name=l70 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1180 0 0 {name=MPWU1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1150 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 580 1180 0 0 {name=l72 lab=wu}
C {lab_pin.sym} 620 1210 0 1 {name=l73 lab=wub}
C {lab_pin.sym} 620 1180 0 1 {name=l74 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1180 0 0 {name=MNWU1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1150 0 1 {name=l75 lab=wub}
C {lab_pin.sym} 880 1180 0 0 {name=l76 lab=wu}
C {lab_pin.sym} 920 1210 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 920 1180 0 1 {name=l78 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1180 0 0 {name=MPWU2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1150 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 1180 1180 0 0 {name=l80 lab=wub}
C {lab_pin.sym} 1220 1210 0 1 {name=l81 lab=pbl_off}
C {lab_pin.sym} 1220 1180 0 1 {name=l82 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1420 0 0 {name=MNWU2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1390 0 1 {name=l83 lab=pbl_off}
C {lab_pin.sym} -20 1420 0 0 {name=l84 lab=wub}
C {lab_pin.sym} 20 1450 0 1 {name=l85 lab=VSS}
C {lab_pin.sym} 20 1420 0 1 {name=l86 lab=VSS}
T {Settle, then release} -60 1690 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1780 0 0 {name=MSR w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1750 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} -20 1780 0 0 {name=l88 lab=pbl_off}
C {lab_pin.sym} 20 1810 0 1 {name=l89 lab=sx}
C {lab_pin.sym} 20 1780 0 1 {name=l90 lab=VDD}
T {resets the ramp while the input is low} 40 1820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1780 0 0 {name=MSS w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1750 0 1 {name=l91 lab=sx}
C {lab_pin.sym} 280 1780 0 0 {name=l92 lab=pbl_off}
C {lab_pin.sym} 320 1810 0 1 {name=l93 lab=sn}
C {lab_pin.sym} 320 1780 0 1 {name=l94 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1780 0 0 {name=MSI w=2u l=2u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1750 0 1 {name=l95 lab=sn}
C {lab_pin.sym} 580 1780 0 0 {name=l96 lab=VBN}
C {lab_pin.sym} 620 1810 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 620 1780 0 1 {name=l98 lab=VSS}
T {12 uA from VBN} 640 1820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 1780 0 0 {name=CS model=cap_cmim w=1.5u l=1.5u m=1 spiceprefix=X}
C {lab_pin.sym} 900 1750 0 1 {name=l99 lab=sx}
C {lab_pin.sym} 900 1810 0 1 {name=l100 lab=VSS}
T {settle with the sense nodes held} 940 1820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1780 0 0 {name=MSDP w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1750 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 1180 1780 0 0 {name=l102 lab=sx}
C {lab_pin.sym} 1220 1810 0 1 {name=l103 lab=sb}
C {lab_pin.sym} 1220 1780 0 1 {name=l104 lab=VDD}
T {weak pull-up puts the threshold near the NMOS threshold, which tracks the slow corner} 1240 1820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2020 0 0 {name=MSDN w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1990 0 1 {name=l105 lab=sb}
C {lab_pin.sym} -20 2020 0 0 {name=l106 lab=sx}
C {lab_pin.sym} 20 2050 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 20 2020 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2020 0 0 {name=MPSK w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1990 0 1 {name=l109 lab=VDD}
C {lab_pin.sym} 280 2020 0 0 {name=l110 lab=sb}
C {lab_pin.sym} 320 2050 0 1 {name=l111 lab=sc}
C {lab_pin.sym} 320 2020 0 1 {name=l112 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2020 0 0 {name=MNSK w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1990 0 1 {name=l113 lab=sc}
C {lab_pin.sym} 580 2020 0 0 {name=l114 lab=sb}
C {lab_pin.sym} 620 2050 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 620 2020 0 1 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2020 0 0 {name=MPSY w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1990 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} 880 2020 0 0 {name=l118 lab=sc}
C {lab_pin.sym} 920 2050 0 1 {name=l119 lab=pre_off}
C {lab_pin.sym} 920 2020 0 1 {name=l120 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2020 0 0 {name=MNSY w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1990 0 1 {name=l121 lab=pre_off}
C {lab_pin.sym} 1180 2020 0 0 {name=l122 lab=sc}
C {lab_pin.sym} 1220 2050 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 1220 2020 0 1 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2260 0 0 {name=MPA1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2230 0 1 {name=l125 lab=VDD}
C {lab_pin.sym} -20 2260 0 0 {name=l126 lab=pre_off}
C {lab_pin.sym} 20 2290 0 1 {name=l127 lab=azb}
C {lab_pin.sym} 20 2260 0 1 {name=l128 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2260 0 0 {name=MNA1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2230 0 1 {name=l129 lab=azb}
C {lab_pin.sym} 280 2260 0 0 {name=l130 lab=pre_off}
C {lab_pin.sym} 320 2290 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 320 2260 0 1 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2260 0 0 {name=MPA2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2230 0 1 {name=l133 lab=VDD}
C {lab_pin.sym} 580 2260 0 0 {name=l134 lab=azb}
C {lab_pin.sym} 620 2290 0 1 {name=l135 lab=az_off}
C {lab_pin.sym} 620 2260 0 1 {name=l136 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2260 0 0 {name=MNA2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2230 0 1 {name=l137 lab=az_off}
C {lab_pin.sym} 880 2260 0 0 {name=l138 lab=azb}
C {lab_pin.sym} 920 2290 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 920 2260 0 1 {name=l140 lab=VSS}
T {Comparator taps} -60 2530 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2620 0 0 {name=MTR w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2590 0 1 {name=l141 lab=VDD}
C {lab_pin.sym} -20 2620 0 0 {name=l142 lab=az_off}
C {lab_pin.sym} 20 2650 0 1 {name=l143 lab=tx}
C {lab_pin.sym} 20 2620 0 1 {name=l144 lab=VDD}
T {resets the ramp while the input is low} 40 2660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2620 0 0 {name=MTS w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2590 0 1 {name=l145 lab=tx}
C {lab_pin.sym} 280 2620 0 0 {name=l146 lab=az_off}
C {lab_pin.sym} 320 2650 0 1 {name=l147 lab=tn}
C {lab_pin.sym} 320 2620 0 1 {name=l148 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2620 0 0 {name=MTI w=2u l=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2590 0 1 {name=l149 lab=tn}
C {lab_pin.sym} 580 2620 0 0 {name=l150 lab=VBN}
C {lab_pin.sym} 620 2650 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 620 2620 0 1 {name=l152 lab=VSS}
T {8 uA from VBN} 640 2660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 2620 0 0 {name=CT model=cap_cmim w=2.2u l=2.2u m=1 spiceprefix=X}
C {lab_pin.sym} 900 2590 0 1 {name=l153 lab=tx}
C {lab_pin.sym} 900 2650 0 1 {name=l154 lab=VSS}
T {0.5 RP tap} 940 2660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2620 0 0 {name=MTDP w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2590 0 1 {name=l155 lab=VDD}
C {lab_pin.sym} 1180 2620 0 0 {name=l156 lab=tx}
C {lab_pin.sym} 1220 2650 0 1 {name=l157 lab=tb}
C {lab_pin.sym} 1220 2620 0 1 {name=l158 lab=VDD}
T {weak pull-up puts the threshold near the NMOS threshold, which tracks the slow corner} 1240 2660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2860 0 0 {name=MTDN w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2830 0 1 {name=l159 lab=tb}
C {lab_pin.sym} -20 2860 0 0 {name=l160 lab=tx}
C {lab_pin.sym} 20 2890 0 1 {name=l161 lab=VSS}
C {lab_pin.sym} 20 2860 0 1 {name=l162 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2860 0 0 {name=MPTK w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2830 0 1 {name=l163 lab=VDD}
C {lab_pin.sym} 280 2860 0 0 {name=l164 lab=tb}
C {lab_pin.sym} 320 2890 0 1 {name=l165 lab=tc}
C {lab_pin.sym} 320 2860 0 1 {name=l166 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2860 0 0 {name=MNTK w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2830 0 1 {name=l167 lab=tc}
C {lab_pin.sym} 580 2860 0 0 {name=l168 lab=tb}
C {lab_pin.sym} 620 2890 0 1 {name=l169 lab=VSS}
C {lab_pin.sym} 620 2860 0 1 {name=l170 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2860 0 0 {name=MPTY w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2830 0 1 {name=l171 lab=VDD}
C {lab_pin.sym} 880 2860 0 0 {name=l172 lab=tc}
C {lab_pin.sym} 920 2890 0 1 {name=l173 lab=STB0}
C {lab_pin.sym} 920 2860 0 1 {name=l174 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2860 0 0 {name=MNTY w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2830 0 1 {name=l175 lab=STB0}
C {lab_pin.sym} 1180 2860 0 0 {name=l176 lab=tc}
C {lab_pin.sym} 1220 2890 0 1 {name=l177 lab=VSS}
C {lab_pin.sym} 1220 2860 0 1 {name=l178 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3100 0 0 {name=MUR w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3070 0 1 {name=l179 lab=VDD}
C {lab_pin.sym} -20 3100 0 0 {name=l180 lab=STB0}
C {lab_pin.sym} 20 3130 0 1 {name=l181 lab=ux}
C {lab_pin.sym} 20 3100 0 1 {name=l182 lab=VDD}
T {resets the ramp while the input is low} 40 3140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3100 0 0 {name=MUS w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 3070 0 1 {name=l183 lab=ux}
C {lab_pin.sym} 280 3100 0 0 {name=l184 lab=STB0}
C {lab_pin.sym} 320 3130 0 1 {name=l185 lab=un}
C {lab_pin.sym} 320 3100 0 1 {name=l186 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3100 0 0 {name=MUI w=2u l=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 3070 0 1 {name=l187 lab=un}
C {lab_pin.sym} 580 3100 0 0 {name=l188 lab=VBN}
C {lab_pin.sym} 620 3130 0 1 {name=l189 lab=VSS}
C {lab_pin.sym} 620 3100 0 1 {name=l190 lab=VSS}
T {8 uA from VBN} 640 3140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 3100 0 0 {name=CU model=cap_cmim w=2.2u l=2.2u m=1 spiceprefix=X}
C {lab_pin.sym} 900 3070 0 1 {name=l191 lab=ux}
C {lab_pin.sym} 900 3130 0 1 {name=l192 lab=VSS}
T {1.3 and 1.6 RP tap} 940 3140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3100 0 0 {name=MUDP w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 3070 0 1 {name=l193 lab=VDD}
C {lab_pin.sym} 1180 3100 0 0 {name=l194 lab=ux}
C {lab_pin.sym} 1220 3130 0 1 {name=l195 lab=ub}
C {lab_pin.sym} 1220 3100 0 1 {name=l196 lab=VDD}
T {weak pull-up puts the threshold near the NMOS threshold, which tracks the slow corner} 1240 3140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3340 0 0 {name=MUDN w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3310 0 1 {name=l197 lab=ub}
C {lab_pin.sym} -20 3340 0 0 {name=l198 lab=ux}
C {lab_pin.sym} 20 3370 0 1 {name=l199 lab=VSS}
C {lab_pin.sym} 20 3340 0 1 {name=l200 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 3340 0 0 {name=MPUK w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 3310 0 1 {name=l201 lab=VDD}
C {lab_pin.sym} 280 3340 0 0 {name=l202 lab=ub}
C {lab_pin.sym} 320 3370 0 1 {name=l203 lab=uc}
C {lab_pin.sym} 320 3340 0 1 {name=l204 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3340 0 0 {name=MNUK w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 3310 0 1 {name=l205 lab=uc}
C {lab_pin.sym} 580 3340 0 0 {name=l206 lab=ub}
C {lab_pin.sym} 620 3370 0 1 {name=l207 lab=VSS}
C {lab_pin.sym} 620 3340 0 1 {name=l208 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 3340 0 0 {name=MPUY w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 3310 0 1 {name=l209 lab=VDD}
C {lab_pin.sym} 880 3340 0 0 {name=l210 lab=uc}
C {lab_pin.sym} 920 3370 0 1 {name=l211 lab=STB12}
C {lab_pin.sym} 920 3340 0 1 {name=l212 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3340 0 0 {name=MNUY w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3310 0 1 {name=l213 lab=STB12}
C {lab_pin.sym} 1180 3340 0 0 {name=l214 lab=uc}
C {lab_pin.sym} 1220 3370 0 1 {name=l215 lab=VSS}
C {lab_pin.sym} 1220 3340 0 1 {name=l216 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3580 0 0 {name=MVR w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3550 0 1 {name=l217 lab=VDD}
C {lab_pin.sym} -20 3580 0 0 {name=l218 lab=STB12}
C {lab_pin.sym} 20 3610 0 1 {name=l219 lab=vx}
C {lab_pin.sym} 20 3580 0 1 {name=l220 lab=VDD}
T {resets the ramp while the input is low} 40 3620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3580 0 0 {name=MVS w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 3550 0 1 {name=l221 lab=vx}
C {lab_pin.sym} 280 3580 0 0 {name=l222 lab=STB12}
C {lab_pin.sym} 320 3610 0 1 {name=l223 lab=vn}
C {lab_pin.sym} 320 3580 0 1 {name=l224 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3580 0 0 {name=MVI w=2u l=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 3550 0 1 {name=l225 lab=vn}
C {lab_pin.sym} 580 3580 0 0 {name=l226 lab=VBN}
C {lab_pin.sym} 620 3610 0 1 {name=l227 lab=VSS}
C {lab_pin.sym} 620 3580 0 1 {name=l228 lab=VSS}
T {16 uA from VBN} 640 3620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 3580 0 0 {name=CV model=cap_cmim w=1.5u l=1.5u m=1 spiceprefix=X}
C {lab_pin.sym} 900 3550 0 1 {name=l229 lab=vx}
C {lab_pin.sym} 900 3610 0 1 {name=l230 lab=VSS}
T {3 RAP tap} 940 3620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3580 0 0 {name=MVDP w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 3550 0 1 {name=l231 lab=VDD}
C {lab_pin.sym} 1180 3580 0 0 {name=l232 lab=vx}
C {lab_pin.sym} 1220 3610 0 1 {name=l233 lab=vb}
C {lab_pin.sym} 1220 3580 0 1 {name=l234 lab=VDD}
T {weak pull-up puts the threshold near the NMOS threshold, which tracks the slow corner} 1240 3620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3820 0 0 {name=MVDN w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3790 0 1 {name=l235 lab=vb}
C {lab_pin.sym} -20 3820 0 0 {name=l236 lab=vx}
C {lab_pin.sym} 20 3850 0 1 {name=l237 lab=VSS}
C {lab_pin.sym} 20 3820 0 1 {name=l238 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 3820 0 0 {name=MPVK w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 3790 0 1 {name=l239 lab=VDD}
C {lab_pin.sym} 280 3820 0 0 {name=l240 lab=vb}
C {lab_pin.sym} 320 3850 0 1 {name=l241 lab=vc}
C {lab_pin.sym} 320 3820 0 1 {name=l242 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3820 0 0 {name=MNVK w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 3790 0 1 {name=l243 lab=vc}
C {lab_pin.sym} 580 3820 0 0 {name=l244 lab=vb}
C {lab_pin.sym} 620 3850 0 1 {name=l245 lab=VSS}
C {lab_pin.sym} 620 3820 0 1 {name=l246 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 3820 0 0 {name=MPVY w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 3790 0 1 {name=l247 lab=VDD}
C {lab_pin.sym} 880 3820 0 0 {name=l248 lab=vc}
C {lab_pin.sym} 920 3850 0 1 {name=l249 lab=STB3}
C {lab_pin.sym} 920 3820 0 1 {name=l250 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3820 0 0 {name=MNVY w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3790 0 1 {name=l251 lab=STB3}
C {lab_pin.sym} 1180 3820 0 0 {name=l252 lab=vc}
C {lab_pin.sym} 1220 3850 0 1 {name=l253 lab=VSS}
C {lab_pin.sym} 1220 3820 0 1 {name=l254 lab=VSS}
T {Phase outputs} -60 4090 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4180 0 0 {name=MPBP1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4150 0 1 {name=l255 lab=VDD}
C {lab_pin.sym} -20 4180 0 0 {name=l256 lab=senb}
C {lab_pin.sym} 20 4210 0 1 {name=l257 lab=pbm}
C {lab_pin.sym} 20 4180 0 1 {name=l258 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 4180 0 0 {name=MPBP2 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 4150 0 1 {name=l259 lab=pbm}
C {lab_pin.sym} 280 4180 0 0 {name=l260 lab=pbl_off}
C {lab_pin.sym} 320 4210 0 1 {name=l261 lab=pbn}
C {lab_pin.sym} 320 4180 0 1 {name=l262 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 4180 0 0 {name=MPBN1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 4150 0 1 {name=l263 lab=pbn}
C {lab_pin.sym} 580 4180 0 0 {name=l264 lab=senb}
C {lab_pin.sym} 620 4210 0 1 {name=l265 lab=VSS}
C {lab_pin.sym} 620 4180 0 1 {name=l266 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 4180 0 0 {name=MPBN2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 4150 0 1 {name=l267 lab=pbn}
C {lab_pin.sym} 880 4180 0 0 {name=l268 lab=pbl_off}
C {lab_pin.sym} 920 4210 0 1 {name=l269 lab=VSS}
C {lab_pin.sym} 920 4180 0 1 {name=l270 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 4180 0 0 {name=MPPBK w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 4150 0 1 {name=l271 lab=VDD}
C {lab_pin.sym} 1180 4180 0 0 {name=l272 lab=pbn}
C {lab_pin.sym} 1220 4210 0 1 {name=l273 lab=pbc}
C {lab_pin.sym} 1220 4180 0 1 {name=l274 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4420 0 0 {name=MNPBK w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4390 0 1 {name=l275 lab=pbc}
C {lab_pin.sym} -20 4420 0 0 {name=l276 lab=pbn}
C {lab_pin.sym} 20 4450 0 1 {name=l277 lab=VSS}
C {lab_pin.sym} 20 4420 0 1 {name=l278 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 4420 0 0 {name=MPPBY w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 4390 0 1 {name=l279 lab=VDD}
C {lab_pin.sym} 280 4420 0 0 {name=l280 lab=pbc}
C {lab_pin.sym} 320 4450 0 1 {name=l281 lab=PBL}
C {lab_pin.sym} 320 4420 0 1 {name=l282 lab=VDD}
T {drives five legs} 340 4460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 4420 0 0 {name=MNPBY w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 4390 0 1 {name=l283 lab=PBL}
C {lab_pin.sym} 580 4420 0 0 {name=l284 lab=pbc}
C {lab_pin.sym} 620 4450 0 1 {name=l285 lab=VSS}
C {lab_pin.sym} 620 4420 0 1 {name=l286 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 4420 0 0 {name=MPRP1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 4390 0 1 {name=l287 lab=VDD}
C {lab_pin.sym} 880 4420 0 0 {name=l288 lab=senb}
C {lab_pin.sym} 920 4450 0 1 {name=l289 lab=prm}
C {lab_pin.sym} 920 4420 0 1 {name=l290 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 4420 0 0 {name=MPRP2 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 4390 0 1 {name=l291 lab=prm}
C {lab_pin.sym} 1180 4420 0 0 {name=l292 lab=pre_off}
C {lab_pin.sym} 1220 4450 0 1 {name=l293 lab=prn}
C {lab_pin.sym} 1220 4420 0 1 {name=l294 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4660 0 0 {name=MPRN1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4630 0 1 {name=l295 lab=prn}
C {lab_pin.sym} -20 4660 0 0 {name=l296 lab=senb}
C {lab_pin.sym} 20 4690 0 1 {name=l297 lab=VSS}
C {lab_pin.sym} 20 4660 0 1 {name=l298 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 4660 0 0 {name=MPRN2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 4630 0 1 {name=l299 lab=prn}
C {lab_pin.sym} 280 4660 0 0 {name=l300 lab=pre_off}
C {lab_pin.sym} 320 4690 0 1 {name=l301 lab=VSS}
C {lab_pin.sym} 320 4660 0 1 {name=l302 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 4660 0 0 {name=MPPRK w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 4630 0 1 {name=l303 lab=VDD}
C {lab_pin.sym} 580 4660 0 0 {name=l304 lab=prn}
C {lab_pin.sym} 620 4690 0 1 {name=l305 lab=prc}
C {lab_pin.sym} 620 4660 0 1 {name=l306 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 4660 0 0 {name=MNPRK w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 4630 0 1 {name=l307 lab=prc}
C {lab_pin.sym} 880 4660 0 0 {name=l308 lab=prn}
C {lab_pin.sym} 920 4690 0 1 {name=l309 lab=VSS}
C {lab_pin.sym} 920 4660 0 1 {name=l310 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 4660 0 0 {name=MPPRY w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 4630 0 1 {name=l311 lab=VDD}
C {lab_pin.sym} 1180 4660 0 0 {name=l312 lab=prc}
C {lab_pin.sym} 1220 4690 0 1 {name=l313 lab=PRE}
C {lab_pin.sym} 1220 4660 0 1 {name=l314 lab=VDD}
T {drives five legs} 1240 4700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4900 0 0 {name=MNPRY w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4870 0 1 {name=l315 lab=PRE}
C {lab_pin.sym} -20 4900 0 0 {name=l316 lab=prc}
C {lab_pin.sym} 20 4930 0 1 {name=l317 lab=VSS}
C {lab_pin.sym} 20 4900 0 1 {name=l318 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 4900 0 0 {name=MAZP1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 4870 0 1 {name=l319 lab=VDD}
C {lab_pin.sym} 280 4900 0 0 {name=l320 lab=senb}
C {lab_pin.sym} 320 4930 0 1 {name=l321 lab=azm}
C {lab_pin.sym} 320 4900 0 1 {name=l322 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 4900 0 0 {name=MAZP2 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 4870 0 1 {name=l323 lab=azm}
C {lab_pin.sym} 580 4900 0 0 {name=l324 lab=az_off}
C {lab_pin.sym} 620 4930 0 1 {name=l325 lab=azn}
C {lab_pin.sym} 620 4900 0 1 {name=l326 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 4900 0 0 {name=MAZN1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 4870 0 1 {name=l327 lab=azn}
C {lab_pin.sym} 880 4900 0 0 {name=l328 lab=senb}
C {lab_pin.sym} 920 4930 0 1 {name=l329 lab=VSS}
C {lab_pin.sym} 920 4900 0 1 {name=l330 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 4900 0 0 {name=MAZN2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 4870 0 1 {name=l331 lab=azn}
C {lab_pin.sym} 1180 4900 0 0 {name=l332 lab=az_off}
C {lab_pin.sym} 1220 4930 0 1 {name=l333 lab=VSS}
C {lab_pin.sym} 1220 4900 0 1 {name=l334 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5140 0 0 {name=MPAZK w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 5110 0 1 {name=l335 lab=VDD}
C {lab_pin.sym} -20 5140 0 0 {name=l336 lab=azn}
C {lab_pin.sym} 20 5170 0 1 {name=l337 lab=azc}
C {lab_pin.sym} 20 5140 0 1 {name=l338 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 5140 0 0 {name=MNAZK w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 5110 0 1 {name=l339 lab=azc}
C {lab_pin.sym} 280 5140 0 0 {name=l340 lab=azn}
C {lab_pin.sym} 320 5170 0 1 {name=l341 lab=VSS}
C {lab_pin.sym} 320 5140 0 1 {name=l342 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 5140 0 0 {name=MPAZY w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 5110 0 1 {name=l343 lab=VDD}
C {lab_pin.sym} 580 5140 0 0 {name=l344 lab=azc}
C {lab_pin.sym} 620 5170 0 1 {name=l345 lab=AZ}
C {lab_pin.sym} 620 5140 0 1 {name=l346 lab=VDD}
T {drives five legs} 640 5180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 5140 0 0 {name=MNAZY w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 5110 0 1 {name=l347 lab=AZ}
C {lab_pin.sym} 880 5140 0 0 {name=l348 lab=azc}
C {lab_pin.sym} 920 5170 0 1 {name=l349 lab=VSS}
C {lab_pin.sym} 920 5140 0 1 {name=l350 lab=VSS}
T {All comparators decided} -60 5410 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5500 0 0 {name=MLP0 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 5470 0 1 {name=l351 lab=VDD}
C {lab_pin.sym} -20 5500 0 0 {name=l352 lab=DONE0}
C {lab_pin.sym} 20 5530 0 1 {name=l353 lab=ldb}
C {lab_pin.sym} 20 5500 0 1 {name=l354 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 5500 0 0 {name=MLP1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 5470 0 1 {name=l355 lab=VDD}
C {lab_pin.sym} 280 5500 0 0 {name=l356 lab=DONE1}
C {lab_pin.sym} 320 5530 0 1 {name=l357 lab=ldb}
C {lab_pin.sym} 320 5500 0 1 {name=l358 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 5500 0 0 {name=MLP2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 5470 0 1 {name=l359 lab=VDD}
C {lab_pin.sym} 580 5500 0 0 {name=l360 lab=DONE2}
C {lab_pin.sym} 620 5530 0 1 {name=l361 lab=ldb}
C {lab_pin.sym} 620 5500 0 1 {name=l362 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 5500 0 0 {name=MLP3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 5470 0 1 {name=l363 lab=VDD}
C {lab_pin.sym} 880 5500 0 0 {name=l364 lab=DONE3}
C {lab_pin.sym} 920 5530 0 1 {name=l365 lab=ldb}
C {lab_pin.sym} 920 5500 0 1 {name=l366 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 5500 0 0 {name=MLN0 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 5470 0 1 {name=l367 lab=ldb}
C {lab_pin.sym} 1180 5500 0 0 {name=l368 lab=DONE0}
C {lab_pin.sym} 1220 5530 0 1 {name=l369 lab=ld1}
C {lab_pin.sym} 1220 5500 0 1 {name=l370 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5740 0 0 {name=MLN1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 5710 0 1 {name=l371 lab=ld1}
C {lab_pin.sym} -20 5740 0 0 {name=l372 lab=DONE1}
C {lab_pin.sym} 20 5770 0 1 {name=l373 lab=ld2}
C {lab_pin.sym} 20 5740 0 1 {name=l374 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 5740 0 0 {name=MLN2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 5710 0 1 {name=l375 lab=ld2}
C {lab_pin.sym} 280 5740 0 0 {name=l376 lab=DONE2}
C {lab_pin.sym} 320 5770 0 1 {name=l377 lab=ld3}
C {lab_pin.sym} 320 5740 0 1 {name=l378 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 5740 0 0 {name=MLN3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 5710 0 1 {name=l379 lab=ld3}
C {lab_pin.sym} 580 5740 0 0 {name=l380 lab=DONE3}
C {lab_pin.sym} 620 5770 0 1 {name=l381 lab=VSS}
C {lab_pin.sym} 620 5740 0 1 {name=l382 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 5740 0 0 {name=MPLO w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 5710 0 1 {name=l383 lab=VDD}
C {lab_pin.sym} 880 5740 0 0 {name=l384 lab=ldb}
C {lab_pin.sym} 920 5770 0 1 {name=l385 lab=LD}
C {lab_pin.sym} 920 5740 0 1 {name=l386 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 5740 0 0 {name=MNLO w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 5710 0 1 {name=l387 lab=LD}
C {lab_pin.sym} 1180 5740 0 0 {name=l388 lab=ldb}
C {lab_pin.sym} 1220 5770 0 1 {name=l389 lab=VSS}
C {lab_pin.sym} 1220 5740 0 1 {name=l390 lab=VSS}
