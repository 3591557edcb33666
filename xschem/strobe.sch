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
C {opin.sym} 1120 -180 0 0 {name=p9 lab=EN}
C {opin.sym} 1260 -180 0 0 {name=p10 lab=PBL}
C {opin.sym} 1400 -180 0 0 {name=p11 lab=PRE}
C {opin.sym} 1540 -180 0 0 {name=p12 lab=AZ}
C {opin.sym} 1680 -180 0 0 {name=p13 lab=STB}
C {opin.sym} 1820 -180 0 0 {name=p14 lab=LD}
C {iopin.sym} 1960 -180 0 0 {name=p15 lab=VDD}
C {iopin.sym} 2100 -180 0 0 {name=p16 lab=VSS}
T {Read enable buffer} -60 10 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=MPE1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=SEN}
C {lab_pin.sym} 20 130 0 1 {name=l3 lab=senb}
C {lab_pin.sym} 20 100 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MNE1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l5 lab=senb}
C {lab_pin.sym} 280 100 0 0 {name=l6 lab=SEN}
C {lab_pin.sym} 320 130 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 320 100 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 100 0 0 {name=MPE2 w=12u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 580 100 0 0 {name=l10 lab=senb}
C {lab_pin.sym} 620 130 0 1 {name=l11 lab=EN}
C {lab_pin.sym} 620 100 0 1 {name=l12 lab=VDD}
T {drives the legs, comparators and VBL source} 640 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=MNE2 w=6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 1 {name=l13 lab=EN}
C {lab_pin.sym} 880 100 0 0 {name=l14 lab=senb}
C {lab_pin.sym} 920 130 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 920 100 0 1 {name=l16 lab=VSS}
T {Word-line tap} -60 370 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 460 0 0 {name=MWR w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} -20 460 0 0 {name=l18 lab=EN}
C {lab_pin.sym} 20 490 0 1 {name=l19 lab=wx}
C {lab_pin.sym} 20 460 0 1 {name=l20 lab=VDD}
T {resets the ramp while the input is low} 40 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 460 0 0 {name=MWS w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 430 0 1 {name=l21 lab=wx}
C {lab_pin.sym} 280 460 0 0 {name=l22 lab=EN}
C {lab_pin.sym} 320 490 0 1 {name=l23 lab=wn}
C {lab_pin.sym} 320 460 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 460 0 0 {name=MWI w=2u l=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 430 0 1 {name=l25 lab=wn}
C {lab_pin.sym} 580 460 0 0 {name=l26 lab=VBN}
C {lab_pin.sym} 620 490 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 620 460 0 1 {name=l28 lab=VSS}
T {8 uA from VBN} 640 500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 460 0 0 {name=CW model=cap_cmim w=1.6u l=1.6u m=1 spiceprefix=X}
C {lab_pin.sym} 900 430 0 1 {name=l29 lab=wx}
C {lab_pin.sym} 900 490 0 1 {name=l30 lab=VSS}
T {sets when the word line may rise} 940 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 460 0 0 {name=MWDP w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 430 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 1180 460 0 0 {name=l32 lab=wx}
C {lab_pin.sym} 1220 490 0 1 {name=l33 lab=wb}
C {lab_pin.sym} 1220 460 0 1 {name=l34 lab=VDD}
T {weak pull-up puts the threshold near the NMOS threshold, which tracks the slow corner} 1240 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=MWDN w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l35 lab=wb}
C {lab_pin.sym} -20 700 0 0 {name=l36 lab=wx}
C {lab_pin.sym} 20 730 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 20 700 0 1 {name=l38 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 700 0 0 {name=MPWK w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 670 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 280 700 0 0 {name=l40 lab=wb}
C {lab_pin.sym} 320 730 0 1 {name=l41 lab=wc}
C {lab_pin.sym} 320 700 0 1 {name=l42 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 700 0 0 {name=MNWK w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 670 0 1 {name=l43 lab=wc}
C {lab_pin.sym} 580 700 0 0 {name=l44 lab=wb}
C {lab_pin.sym} 620 730 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 620 700 0 1 {name=l46 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 700 0 0 {name=MPWY w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 670 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 880 700 0 0 {name=l48 lab=wc}
C {lab_pin.sym} 920 730 0 1 {name=l49 lab=wlraw}
C {lab_pin.sym} 920 700 0 1 {name=l50 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 700 0 0 {name=MNWY w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 670 0 1 {name=l51 lab=wlraw}
C {lab_pin.sym} 1180 700 0 0 {name=l52 lab=wc}
C {lab_pin.sym} 1220 730 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 1220 700 0 1 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 940 0 0 {name=MPWB1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 910 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} -20 940 0 0 {name=l56 lab=wlraw}
C {lab_pin.sym} 20 970 0 1 {name=l57 lab=wlrawb}
C {lab_pin.sym} 20 940 0 1 {name=l58 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 940 0 0 {name=MNWB1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 910 0 1 {name=l59 lab=wlrawb}
C {lab_pin.sym} 280 940 0 0 {name=l60 lab=wlraw}
C {lab_pin.sym} 320 970 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 320 940 0 1 {name=l62 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 940 0 0 {name=MPWB2 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 910 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 580 940 0 0 {name=l64 lab=wlrawb}
C {lab_pin.sym} 620 970 0 1 {name=l65 lab=WLGO}
C {lab_pin.sym} 620 940 0 1 {name=l66 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 940 0 0 {name=MNWB2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 910 0 1 {name=l67 lab=WLGO}
C {lab_pin.sym} 880 940 0 0 {name=l68 lab=wlrawb}
C {lab_pin.sym} 920 970 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 920 940 0 1 {name=l70 lab=VSS}
T {Replica word line back to VDD} -60 1210 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1300 0 0 {name=MWU w=0.6u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} -20 1300 0 0 {name=l72 lab=WLUP}
C {lab_pin.sym} 20 1330 0 1 {name=l73 lab=wu}
C {lab_pin.sym} 20 1300 0 1 {name=l74 lab=VSS}
T {thick oxide takes the VDDH swing and passes VDD once the line is past VDD plus a threshold} 40 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1300 0 0 {name=MWD w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1270 0 1 {name=l75 lab=wu}
C {lab_pin.sym} 280 1300 0 0 {name=l76 lab=senb}
C {lab_pin.sym} 320 1330 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 320 1300 0 1 {name=l78 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1300 0 0 {name=MPWU1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1270 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 580 1300 0 0 {name=l80 lab=wu}
C {lab_pin.sym} 620 1330 0 1 {name=l81 lab=wub}
C {lab_pin.sym} 620 1300 0 1 {name=l82 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1300 0 0 {name=MNWU1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1270 0 1 {name=l83 lab=wub}
C {lab_pin.sym} 880 1300 0 0 {name=l84 lab=wu}
C {lab_pin.sym} 920 1330 0 1 {name=l85 lab=VSS}
C {lab_pin.sym} 920 1300 0 1 {name=l86 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1300 0 0 {name=MPWU2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1270 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 1180 1300 0 0 {name=l88 lab=wub}
C {lab_pin.sym} 1220 1330 0 1 {name=l89 lab=wlhigh}
C {lab_pin.sym} 1220 1300 0 1 {name=l90 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1540 0 0 {name=MNWU2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1510 0 1 {name=l91 lab=wlhigh}
C {lab_pin.sym} -20 1540 0 0 {name=l92 lab=wub}
C {lab_pin.sym} 20 1570 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} 20 1540 0 1 {name=l94 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1540 0 0 {name=MPR w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1510 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 280 1540 0 0 {name=l96 lab=wlhigh}
C {lab_pin.sym} 320 1570 0 1 {name=l97 lab=px}
C {lab_pin.sym} 320 1540 0 1 {name=l98 lab=VDD}
T {resets the ramp while the input is low} 340 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1540 0 0 {name=MPS w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1510 0 1 {name=l99 lab=px}
C {lab_pin.sym} 580 1540 0 0 {name=l100 lab=wlhigh}
C {lab_pin.sym} 620 1570 0 1 {name=l101 lab=pn}
C {lab_pin.sym} 620 1540 0 1 {name=l102 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1540 0 0 {name=MPI w=2u l=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1510 0 1 {name=l103 lab=pn}
C {lab_pin.sym} 880 1540 0 0 {name=l104 lab=VBN}
C {lab_pin.sym} 920 1570 0 1 {name=l105 lab=VSS}
C {lab_pin.sym} 920 1540 0 1 {name=l106 lab=VSS}
T {8 uA from VBN} 940 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1540 0 0 {name=CP model=cap_cmim w=2.2u l=2.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1510 0 1 {name=l107 lab=px}
C {lab_pin.sym} 1200 1570 0 1 {name=l108 lab=VSS}
T {bit lines held while the word line finishes its edge} 1240 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1780 0 0 {name=MPDP w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1750 0 1 {name=l109 lab=VDD}
C {lab_pin.sym} -20 1780 0 0 {name=l110 lab=px}
C {lab_pin.sym} 20 1810 0 1 {name=l111 lab=pb}
C {lab_pin.sym} 20 1780 0 1 {name=l112 lab=VDD}
T {weak pull-up puts the threshold near the NMOS threshold, which tracks the slow corner} 40 1820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1780 0 0 {name=MPDN w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1750 0 1 {name=l113 lab=pb}
C {lab_pin.sym} 280 1780 0 0 {name=l114 lab=px}
C {lab_pin.sym} 320 1810 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 320 1780 0 1 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1780 0 0 {name=MPPK w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1750 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} 580 1780 0 0 {name=l118 lab=pb}
C {lab_pin.sym} 620 1810 0 1 {name=l119 lab=pc}
C {lab_pin.sym} 620 1780 0 1 {name=l120 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1780 0 0 {name=MNPK w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1750 0 1 {name=l121 lab=pc}
C {lab_pin.sym} 880 1780 0 0 {name=l122 lab=pb}
C {lab_pin.sym} 920 1810 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 920 1780 0 1 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1780 0 0 {name=MPPY w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1750 0 1 {name=l125 lab=VDD}
C {lab_pin.sym} 1180 1780 0 0 {name=l126 lab=pc}
C {lab_pin.sym} 1220 1810 0 1 {name=l127 lab=pbl_off}
C {lab_pin.sym} 1220 1780 0 1 {name=l128 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2020 0 0 {name=MNPY w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1990 0 1 {name=l129 lab=pbl_off}
C {lab_pin.sym} -20 2020 0 0 {name=l130 lab=pc}
C {lab_pin.sym} 20 2050 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 20 2020 0 1 {name=l132 lab=VSS}
T {Settle, then release} -60 2290 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2380 0 0 {name=MSR w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2350 0 1 {name=l133 lab=VDD}
C {lab_pin.sym} -20 2380 0 0 {name=l134 lab=pbl_off}
C {lab_pin.sym} 20 2410 0 1 {name=l135 lab=sx}
C {lab_pin.sym} 20 2380 0 1 {name=l136 lab=VDD}
T {resets the ramp while the input is low} 40 2420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2380 0 0 {name=MSS w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2350 0 1 {name=l137 lab=sx}
C {lab_pin.sym} 280 2380 0 0 {name=l138 lab=pbl_off}
C {lab_pin.sym} 320 2410 0 1 {name=l139 lab=sn}
C {lab_pin.sym} 320 2380 0 1 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2380 0 0 {name=MSI w=2u l=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2350 0 1 {name=l141 lab=sn}
C {lab_pin.sym} 580 2380 0 0 {name=l142 lab=VBN}
C {lab_pin.sym} 620 2410 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 620 2380 0 1 {name=l144 lab=VSS}
T {8 uA from VBN} 640 2420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 2380 0 0 {name=CS model=cap_cmim w=2.2u l=2.2u m=1 spiceprefix=X}
C {lab_pin.sym} 900 2350 0 1 {name=l145 lab=sx}
C {lab_pin.sym} 900 2410 0 1 {name=l146 lab=VSS}
T {settle with the sense nodes held} 940 2420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2380 0 0 {name=MSDP w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2350 0 1 {name=l147 lab=VDD}
C {lab_pin.sym} 1180 2380 0 0 {name=l148 lab=sx}
C {lab_pin.sym} 1220 2410 0 1 {name=l149 lab=sb}
C {lab_pin.sym} 1220 2380 0 1 {name=l150 lab=VDD}
T {weak pull-up puts the threshold near the NMOS threshold, which tracks the slow corner} 1240 2420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2620 0 0 {name=MSDN w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2590 0 1 {name=l151 lab=sb}
C {lab_pin.sym} -20 2620 0 0 {name=l152 lab=sx}
C {lab_pin.sym} 20 2650 0 1 {name=l153 lab=VSS}
C {lab_pin.sym} 20 2620 0 1 {name=l154 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2620 0 0 {name=MPSK w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2590 0 1 {name=l155 lab=VDD}
C {lab_pin.sym} 280 2620 0 0 {name=l156 lab=sb}
C {lab_pin.sym} 320 2650 0 1 {name=l157 lab=sc}
C {lab_pin.sym} 320 2620 0 1 {name=l158 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2620 0 0 {name=MNSK w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2590 0 1 {name=l159 lab=sc}
C {lab_pin.sym} 580 2620 0 0 {name=l160 lab=sb}
C {lab_pin.sym} 620 2650 0 1 {name=l161 lab=VSS}
C {lab_pin.sym} 620 2620 0 1 {name=l162 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2620 0 0 {name=MPSY w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2590 0 1 {name=l163 lab=VDD}
C {lab_pin.sym} 880 2620 0 0 {name=l164 lab=sc}
C {lab_pin.sym} 920 2650 0 1 {name=l165 lab=pre_off}
C {lab_pin.sym} 920 2620 0 1 {name=l166 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2620 0 0 {name=MNSY w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2590 0 1 {name=l167 lab=pre_off}
C {lab_pin.sym} 1180 2620 0 0 {name=l168 lab=sc}
C {lab_pin.sym} 1220 2650 0 1 {name=l169 lab=VSS}
C {lab_pin.sym} 1220 2620 0 1 {name=l170 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2860 0 0 {name=MPA1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2830 0 1 {name=l171 lab=VDD}
C {lab_pin.sym} -20 2860 0 0 {name=l172 lab=pre_off}
C {lab_pin.sym} 20 2890 0 1 {name=l173 lab=azb}
C {lab_pin.sym} 20 2860 0 1 {name=l174 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2860 0 0 {name=MNA1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2830 0 1 {name=l175 lab=azb}
C {lab_pin.sym} 280 2860 0 0 {name=l176 lab=pre_off}
C {lab_pin.sym} 320 2890 0 1 {name=l177 lab=VSS}
C {lab_pin.sym} 320 2860 0 1 {name=l178 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2860 0 0 {name=MPA2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2830 0 1 {name=l179 lab=VDD}
C {lab_pin.sym} 580 2860 0 0 {name=l180 lab=azb}
C {lab_pin.sym} 620 2890 0 1 {name=l181 lab=az_off}
C {lab_pin.sym} 620 2860 0 1 {name=l182 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2860 0 0 {name=MNA2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2830 0 1 {name=l183 lab=az_off}
C {lab_pin.sym} 880 2860 0 0 {name=l184 lab=azb}
C {lab_pin.sym} 920 2890 0 1 {name=l185 lab=VSS}
C {lab_pin.sym} 920 2860 0 1 {name=l186 lab=VSS}
T {Comparator tap} -60 3130 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3220 0 0 {name=MTR w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3190 0 1 {name=l187 lab=VDD}
C {lab_pin.sym} -20 3220 0 0 {name=l188 lab=az_off}
C {lab_pin.sym} 20 3250 0 1 {name=l189 lab=tx}
C {lab_pin.sym} 20 3220 0 1 {name=l190 lab=VDD}
T {resets the ramp while the input is low} 40 3260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3220 0 0 {name=MTS w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 3190 0 1 {name=l191 lab=tx}
C {lab_pin.sym} 280 3220 0 0 {name=l192 lab=az_off}
C {lab_pin.sym} 320 3250 0 1 {name=l193 lab=tn}
C {lab_pin.sym} 320 3220 0 1 {name=l194 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3220 0 0 {name=MTI w=2u l=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 3190 0 1 {name=l195 lab=tn}
C {lab_pin.sym} 580 3220 0 0 {name=l196 lab=VBN}
C {lab_pin.sym} 620 3250 0 1 {name=l197 lab=VSS}
C {lab_pin.sym} 620 3220 0 1 {name=l198 lab=VSS}
T {8 uA from VBN} 640 3260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 3220 0 0 {name=CT model=cap_cmim w=3.6u l=3.6u m=1 spiceprefix=X}
C {lab_pin.sym} 900 3190 0 1 {name=l199 lab=tx}
C {lab_pin.sym} 900 3250 0 1 {name=l200 lab=VSS}
T {development time before the comparators fire} 940 3260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3220 0 0 {name=MTDP w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 3190 0 1 {name=l201 lab=VDD}
C {lab_pin.sym} 1180 3220 0 0 {name=l202 lab=tx}
C {lab_pin.sym} 1220 3250 0 1 {name=l203 lab=tb}
C {lab_pin.sym} 1220 3220 0 1 {name=l204 lab=VDD}
T {weak pull-up puts the threshold near the NMOS threshold, which tracks the slow corner} 1240 3260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3460 0 0 {name=MTDN w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3430 0 1 {name=l205 lab=tb}
C {lab_pin.sym} -20 3460 0 0 {name=l206 lab=tx}
C {lab_pin.sym} 20 3490 0 1 {name=l207 lab=VSS}
C {lab_pin.sym} 20 3460 0 1 {name=l208 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 3460 0 0 {name=MPTK w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 3430 0 1 {name=l209 lab=VDD}
C {lab_pin.sym} 280 3460 0 0 {name=l210 lab=tb}
C {lab_pin.sym} 320 3490 0 1 {name=l211 lab=tc}
C {lab_pin.sym} 320 3460 0 1 {name=l212 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3460 0 0 {name=MNTK w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 3430 0 1 {name=l213 lab=tc}
C {lab_pin.sym} 580 3460 0 0 {name=l214 lab=tb}
C {lab_pin.sym} 620 3490 0 1 {name=l215 lab=VSS}
C {lab_pin.sym} 620 3460 0 1 {name=l216 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 3460 0 0 {name=MPTY w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 3430 0 1 {name=l217 lab=VDD}
C {lab_pin.sym} 880 3460 0 0 {name=l218 lab=tc}
C {lab_pin.sym} 920 3490 0 1 {name=l219 lab=stbi}
C {lab_pin.sym} 920 3460 0 1 {name=l220 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3460 0 0 {name=MNTY w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3430 0 1 {name=l221 lab=stbi}
C {lab_pin.sym} 1180 3460 0 0 {name=l222 lab=tc}
C {lab_pin.sym} 1220 3490 0 1 {name=l223 lab=VSS}
C {lab_pin.sym} 1220 3460 0 1 {name=l224 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3700 0 0 {name=MPTB1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3670 0 1 {name=l225 lab=VDD}
C {lab_pin.sym} -20 3700 0 0 {name=l226 lab=stbi}
C {lab_pin.sym} 20 3730 0 1 {name=l227 lab=stbib}
C {lab_pin.sym} 20 3700 0 1 {name=l228 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3700 0 0 {name=MNTB1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 3670 0 1 {name=l229 lab=stbib}
C {lab_pin.sym} 280 3700 0 0 {name=l230 lab=stbi}
C {lab_pin.sym} 320 3730 0 1 {name=l231 lab=VSS}
C {lab_pin.sym} 320 3700 0 1 {name=l232 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3700 0 0 {name=MPTB2 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 3670 0 1 {name=l233 lab=VDD}
C {lab_pin.sym} 580 3700 0 0 {name=l234 lab=stbib}
C {lab_pin.sym} 620 3730 0 1 {name=l235 lab=STB}
C {lab_pin.sym} 620 3700 0 1 {name=l236 lab=VDD}
T {drives ten comparators} 640 3740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3700 0 0 {name=MNTB2 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 3670 0 1 {name=l237 lab=STB}
C {lab_pin.sym} 880 3700 0 0 {name=l238 lab=stbib}
C {lab_pin.sym} 920 3730 0 1 {name=l239 lab=VSS}
C {lab_pin.sym} 920 3700 0 1 {name=l240 lab=VSS}
T {Phase outputs} -60 3970 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4060 0 0 {name=MPBP1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4030 0 1 {name=l241 lab=VDD}
C {lab_pin.sym} -20 4060 0 0 {name=l242 lab=senb}
C {lab_pin.sym} 20 4090 0 1 {name=l243 lab=pbm}
C {lab_pin.sym} 20 4060 0 1 {name=l244 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 4060 0 0 {name=MPBP2 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 4030 0 1 {name=l245 lab=pbm}
C {lab_pin.sym} 280 4060 0 0 {name=l246 lab=pbl_off}
C {lab_pin.sym} 320 4090 0 1 {name=l247 lab=pbn}
C {lab_pin.sym} 320 4060 0 1 {name=l248 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 4060 0 0 {name=MPBN1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 4030 0 1 {name=l249 lab=pbn}
C {lab_pin.sym} 580 4060 0 0 {name=l250 lab=senb}
C {lab_pin.sym} 620 4090 0 1 {name=l251 lab=VSS}
C {lab_pin.sym} 620 4060 0 1 {name=l252 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 4060 0 0 {name=MPBN2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 4030 0 1 {name=l253 lab=pbn}
C {lab_pin.sym} 880 4060 0 0 {name=l254 lab=pbl_off}
C {lab_pin.sym} 920 4090 0 1 {name=l255 lab=VSS}
C {lab_pin.sym} 920 4060 0 1 {name=l256 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 4060 0 0 {name=MPPBK w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 4030 0 1 {name=l257 lab=VDD}
C {lab_pin.sym} 1180 4060 0 0 {name=l258 lab=pbn}
C {lab_pin.sym} 1220 4090 0 1 {name=l259 lab=pbc}
C {lab_pin.sym} 1220 4060 0 1 {name=l260 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4300 0 0 {name=MNPBK w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4270 0 1 {name=l261 lab=pbc}
C {lab_pin.sym} -20 4300 0 0 {name=l262 lab=pbn}
C {lab_pin.sym} 20 4330 0 1 {name=l263 lab=VSS}
C {lab_pin.sym} 20 4300 0 1 {name=l264 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 4300 0 0 {name=MPPBY w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 4270 0 1 {name=l265 lab=VDD}
C {lab_pin.sym} 280 4300 0 0 {name=l266 lab=pbc}
C {lab_pin.sym} 320 4330 0 1 {name=l267 lab=PBL}
C {lab_pin.sym} 320 4300 0 1 {name=l268 lab=VDD}
T {drives five legs} 340 4340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 4300 0 0 {name=MNPBY w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 4270 0 1 {name=l269 lab=PBL}
C {lab_pin.sym} 580 4300 0 0 {name=l270 lab=pbc}
C {lab_pin.sym} 620 4330 0 1 {name=l271 lab=VSS}
C {lab_pin.sym} 620 4300 0 1 {name=l272 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 4300 0 0 {name=MPRP1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 4270 0 1 {name=l273 lab=VDD}
C {lab_pin.sym} 880 4300 0 0 {name=l274 lab=senb}
C {lab_pin.sym} 920 4330 0 1 {name=l275 lab=prm}
C {lab_pin.sym} 920 4300 0 1 {name=l276 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 4300 0 0 {name=MPRP2 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 4270 0 1 {name=l277 lab=prm}
C {lab_pin.sym} 1180 4300 0 0 {name=l278 lab=pre_off}
C {lab_pin.sym} 1220 4330 0 1 {name=l279 lab=prn}
C {lab_pin.sym} 1220 4300 0 1 {name=l280 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4540 0 0 {name=MPRN1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4510 0 1 {name=l281 lab=prn}
C {lab_pin.sym} -20 4540 0 0 {name=l282 lab=senb}
C {lab_pin.sym} 20 4570 0 1 {name=l283 lab=VSS}
C {lab_pin.sym} 20 4540 0 1 {name=l284 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 4540 0 0 {name=MPRN2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 4510 0 1 {name=l285 lab=prn}
C {lab_pin.sym} 280 4540 0 0 {name=l286 lab=pre_off}
C {lab_pin.sym} 320 4570 0 1 {name=l287 lab=VSS}
C {lab_pin.sym} 320 4540 0 1 {name=l288 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 4540 0 0 {name=MPPRK w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 4510 0 1 {name=l289 lab=VDD}
C {lab_pin.sym} 580 4540 0 0 {name=l290 lab=prn}
C {lab_pin.sym} 620 4570 0 1 {name=l291 lab=prc}
C {lab_pin.sym} 620 4540 0 1 {name=l292 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 4540 0 0 {name=MNPRK w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 4510 0 1 {name=l293 lab=prc}
C {lab_pin.sym} 880 4540 0 0 {name=l294 lab=prn}
C {lab_pin.sym} 920 4570 0 1 {name=l295 lab=VSS}
C {lab_pin.sym} 920 4540 0 1 {name=l296 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 4540 0 0 {name=MPPRY w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 4510 0 1 {name=l297 lab=VDD}
C {lab_pin.sym} 1180 4540 0 0 {name=l298 lab=prc}
C {lab_pin.sym} 1220 4570 0 1 {name=l299 lab=PRE}
C {lab_pin.sym} 1220 4540 0 1 {name=l300 lab=VDD}
T {drives five legs} 1240 4580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4780 0 0 {name=MNPRY w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4750 0 1 {name=l301 lab=PRE}
C {lab_pin.sym} -20 4780 0 0 {name=l302 lab=prc}
C {lab_pin.sym} 20 4810 0 1 {name=l303 lab=VSS}
C {lab_pin.sym} 20 4780 0 1 {name=l304 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 4780 0 0 {name=MAZP1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 4750 0 1 {name=l305 lab=VDD}
C {lab_pin.sym} 280 4780 0 0 {name=l306 lab=EN}
C {lab_pin.sym} 320 4810 0 1 {name=l307 lab=azn}
C {lab_pin.sym} 320 4780 0 1 {name=l308 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 4780 0 0 {name=MAZP2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 4750 0 1 {name=l309 lab=VDD}
C {lab_pin.sym} 580 4780 0 0 {name=l310 lab=az_off}
C {lab_pin.sym} 620 4810 0 1 {name=l311 lab=azn}
C {lab_pin.sym} 620 4780 0 1 {name=l312 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 4780 0 0 {name=MAZN1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 4750 0 1 {name=l313 lab=azn}
C {lab_pin.sym} 880 4780 0 0 {name=l314 lab=EN}
C {lab_pin.sym} 920 4810 0 1 {name=l315 lab=azm}
C {lab_pin.sym} 920 4780 0 1 {name=l316 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 4780 0 0 {name=MAZN2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 4750 0 1 {name=l317 lab=azm}
C {lab_pin.sym} 1180 4780 0 0 {name=l318 lab=az_off}
C {lab_pin.sym} 1220 4810 0 1 {name=l319 lab=VSS}
C {lab_pin.sym} 1220 4780 0 1 {name=l320 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5020 0 0 {name=MPAZK w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4990 0 1 {name=l321 lab=VDD}
C {lab_pin.sym} -20 5020 0 0 {name=l322 lab=azn}
C {lab_pin.sym} 20 5050 0 1 {name=l323 lab=azc}
C {lab_pin.sym} 20 5020 0 1 {name=l324 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 5020 0 0 {name=MNAZK w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 4990 0 1 {name=l325 lab=azc}
C {lab_pin.sym} 280 5020 0 0 {name=l326 lab=azn}
C {lab_pin.sym} 320 5050 0 1 {name=l327 lab=VSS}
C {lab_pin.sym} 320 5020 0 1 {name=l328 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 5020 0 0 {name=MPAZY w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 4990 0 1 {name=l329 lab=VDD}
C {lab_pin.sym} 580 5020 0 0 {name=l330 lab=azc}
C {lab_pin.sym} 620 5050 0 1 {name=l331 lab=AZ}
C {lab_pin.sym} 620 5020 0 1 {name=l332 lab=VDD}
T {high while idle too, so the comparator inputs never float} 640 5060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 5020 0 0 {name=MNAZY w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 4990 0 1 {name=l333 lab=AZ}
C {lab_pin.sym} 880 5020 0 0 {name=l334 lab=azc}
C {lab_pin.sym} 920 5050 0 1 {name=l335 lab=VSS}
C {lab_pin.sym} 920 5020 0 1 {name=l336 lab=VSS}
T {All comparators decided} -60 5290 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5380 0 0 {name=MLP0 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 5350 0 1 {name=l337 lab=VDD}
C {lab_pin.sym} -20 5380 0 0 {name=l338 lab=DONE0}
C {lab_pin.sym} 20 5410 0 1 {name=l339 lab=ldb}
C {lab_pin.sym} 20 5380 0 1 {name=l340 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 5380 0 0 {name=MLP1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 5350 0 1 {name=l341 lab=VDD}
C {lab_pin.sym} 280 5380 0 0 {name=l342 lab=DONE1}
C {lab_pin.sym} 320 5410 0 1 {name=l343 lab=ldb}
C {lab_pin.sym} 320 5380 0 1 {name=l344 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 5380 0 0 {name=MLP2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 5350 0 1 {name=l345 lab=VDD}
C {lab_pin.sym} 580 5380 0 0 {name=l346 lab=DONE2}
C {lab_pin.sym} 620 5410 0 1 {name=l347 lab=ldb}
C {lab_pin.sym} 620 5380 0 1 {name=l348 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 5380 0 0 {name=MLP3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 5350 0 1 {name=l349 lab=VDD}
C {lab_pin.sym} 880 5380 0 0 {name=l350 lab=DONE3}
C {lab_pin.sym} 920 5410 0 1 {name=l351 lab=ldb}
C {lab_pin.sym} 920 5380 0 1 {name=l352 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 5380 0 0 {name=MLN0 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 5350 0 1 {name=l353 lab=ldb}
C {lab_pin.sym} 1180 5380 0 0 {name=l354 lab=DONE0}
C {lab_pin.sym} 1220 5410 0 1 {name=l355 lab=ld1}
C {lab_pin.sym} 1220 5380 0 1 {name=l356 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5620 0 0 {name=MLN1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 5590 0 1 {name=l357 lab=ld1}
C {lab_pin.sym} -20 5620 0 0 {name=l358 lab=DONE1}
C {lab_pin.sym} 20 5650 0 1 {name=l359 lab=ld2}
C {lab_pin.sym} 20 5620 0 1 {name=l360 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 5620 0 0 {name=MLN2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 5590 0 1 {name=l361 lab=ld2}
C {lab_pin.sym} 280 5620 0 0 {name=l362 lab=DONE2}
C {lab_pin.sym} 320 5650 0 1 {name=l363 lab=ld3}
C {lab_pin.sym} 320 5620 0 1 {name=l364 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 5620 0 0 {name=MLN3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 5590 0 1 {name=l365 lab=ld3}
C {lab_pin.sym} 580 5620 0 0 {name=l366 lab=DONE3}
C {lab_pin.sym} 620 5650 0 1 {name=l367 lab=VSS}
C {lab_pin.sym} 620 5620 0 1 {name=l368 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 5620 0 0 {name=MPLO w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 5590 0 1 {name=l369 lab=VDD}
C {lab_pin.sym} 880 5620 0 0 {name=l370 lab=ldb}
C {lab_pin.sym} 920 5650 0 1 {name=l371 lab=LD}
C {lab_pin.sym} 920 5620 0 1 {name=l372 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 5620 0 0 {name=MNLO w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 5590 0 1 {name=l373 lab=LD}
C {lab_pin.sym} 1180 5620 0 0 {name=l374 lab=ldb}
C {lab_pin.sym} 1220 5650 0 1 {name=l375 lab=VSS}
C {lab_pin.sym} 1220 5620 0 1 {name=l376 lab=VSS}
