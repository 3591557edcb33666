v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Reference column} 0 -300 0 0 0.6 0.6 {}
C {iopin.sym} 0 -180 0 0 {name=p1 lab=BX0}
C {iopin.sym} 140 -180 0 0 {name=p2 lab=BX1}
C {iopin.sym} 280 -180 0 0 {name=p3 lab=BX2}
C {iopin.sym} 420 -180 0 0 {name=p4 lab=BX3}
C {ipin.sym} 700 -180 0 0 {name=p6 lab=T0}
C {ipin.sym} 840 -180 0 0 {name=p7 lab=T1}
C {ipin.sym} 980 -180 0 0 {name=p8 lab=T2}
C {ipin.sym} 1120 -180 0 0 {name=p9 lab=T3}
C {iopin.sym} 1260 -180 0 0 {name=p10 lab=RETS}
C {iopin.sym} 1400 -180 0 0 {name=p11 lab=VDD}
C {iopin.sym} 1540 -180 0 0 {name=p12 lab=VDDH}
C {iopin.sym} 1680 -180 0 0 {name=p13 lab=VSS}
T {Trim bit inverters} -60 10 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=MI0P w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=T0}
C {lab_pin.sym} 20 130 0 1 {name=l3 lab=tb0}
C {lab_pin.sym} 20 100 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MI0N w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l5 lab=tb0}
C {lab_pin.sym} 280 100 0 0 {name=l6 lab=T0}
C {lab_pin.sym} 320 130 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 320 100 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 100 0 0 {name=MI1P w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 580 100 0 0 {name=l10 lab=T1}
C {lab_pin.sym} 620 130 0 1 {name=l11 lab=tb1}
C {lab_pin.sym} 620 100 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=MI1N w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 1 {name=l13 lab=tb1}
C {lab_pin.sym} 880 100 0 0 {name=l14 lab=T1}
C {lab_pin.sym} 920 130 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 920 100 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 100 0 0 {name=MI2P w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 1180 100 0 0 {name=l18 lab=T2}
C {lab_pin.sym} 1220 130 0 1 {name=l19 lab=tb2}
C {lab_pin.sym} 1220 100 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 100 0 0 {name=MI2N w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 70 0 1 {name=l21 lab=tb2}
C {lab_pin.sym} 1480 100 0 0 {name=l22 lab=T2}
C {lab_pin.sym} 1520 130 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1520 100 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MI3P w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=T3}
C {lab_pin.sym} 20 330 0 1 {name=l27 lab=tb3}
C {lab_pin.sym} 20 300 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=MI3N w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l29 lab=tb3}
C {lab_pin.sym} 280 300 0 0 {name=l30 lab=T3}
C {lab_pin.sym} 320 330 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 320 300 0 1 {name=l32 lab=VSS}
T {Reference t0, 2.5 kohm} -60 570 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 660 0 0 {name=MBL0 w=24u l=0.45u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l33 lab=BX0}
C {lab_pin.sym} -20 660 0 0 {name=l34 lab=VDDH}
C {lab_pin.sym} 20 690 0 1 {name=l35 lab=rbl0}
C {lab_pin.sym} 20 660 0 1 {name=l36 lab=VSS}
T {replica column switch} 40 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 660 0 0 {name=CBX0 model=cap_cmim w=8.09u l=8.09u m=1 spiceprefix=X}
C {lab_pin.sym} 300 630 0 1 {name=l37 lab=BX0}
C {lab_pin.sym} 300 690 0 1 {name=l38 lab=VSS}
T {rest of the 392 fF of the data bit line at 40 mV (tt), after the switch replica} 340 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 660 0 0 {name=MLC0 w=24u l=0.45u ng=4 m=15 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 630 0 1 {name=l221 lab=BX0}
C {lab_pin.sym} 1780 660 0 0 {name=l222 lab=VSS}
C {lab_pin.sym} 1820 690 0 1 {name=l223 lab=VSS}
C {lab_pin.sym} 1820 660 0 1 {name=l224 lab=VSS}
T {drains of the fifteen unselected column switches, so the replica follows the junctions of the data bit line} 1840 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1060 0 0 {name=MKBX0 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1030 0 1 {name=l237 lab=BX0}
C {lab_pin.sym} 880 1060 0 0 {name=l238 lab=VSS}
C {lab_pin.sym} 920 1090 0 1 {name=l239 lab=VSS}
C {lab_pin.sym} 920 1060 0 1 {name=l240 lab=VSS}
T {BLC line keeper replica, held off so that the replica carries the junction of the data bit line} 940 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1060 0 0 {name=MKBL0 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1030 0 1 {name=l241 lab=rbl0}
C {lab_pin.sym} 1180 1060 0 0 {name=l242 lab=VSS}
C {lab_pin.sym} 1220 1090 0 1 {name=l243 lab=VSS}
C {lab_pin.sym} 1220 1060 0 1 {name=l244 lab=VSS}
T {BL0 column keeper replica, held off} 1240 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1060 0 0 {name=MKSL0 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1030 0 1 {name=l245 lab=rc0}
C {lab_pin.sym} 1480 1060 0 0 {name=l246 lab=VSS}
C {lab_pin.sym} 1520 1090 0 1 {name=l247 lab=VSS}
C {lab_pin.sym} 1520 1060 0 1 {name=l248 lab=VSS}
T {SL0 column keeper replica, held off} 1540 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1060 0 0 {name=MKRT0 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1030 0 1 {name=l249 lab=rd0}
C {lab_pin.sym} 1780 1060 0 0 {name=l250 lab=VSS}
C {lab_pin.sym} 1820 1090 0 1 {name=l251 lab=VSS}
C {lab_pin.sym} 1820 1060 0 1 {name=l252 lab=VSS}
T {SLC line keeper replica, held off} 1840 1100 0 0 0.2 0.2 {}
C {capa.sym} 600 660 0 0 {name=CWB0 value=20f m=1}
C {lab_pin.sym} 600 630 0 1 {name=l39 lab=rbl0}
C {lab_pin.sym} 600 690 0 1 {name=l40 lab=VSS}
T {estimated wire load of the bit line and the unselected cells} 640 700 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 660 0 0 {name=RB0 w=6u l=49.99u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 630 0 1 {name=l41 lab=rbl0}
C {lab_pin.sym} 900 690 0 1 {name=l42 lab=g00}
T {0.88 of the reference, trim chain below} 940 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 660 0 0 {name=MAC0 w=12u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 1 {name=l43 lab=ra0}
C {lab_pin.sym} 1180 660 0 0 {name=l44 lab=VDDH}
C {lab_pin.sym} 1220 690 0 1 {name=l45 lab=rc0}
C {lab_pin.sym} 1220 660 0 1 {name=l46 lab=VSS}
T {replica access device, held on} 1240 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 660 0 0 {name=MSL0 w=24u l=0.45u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 630 0 1 {name=l47 lab=rc0}
C {lab_pin.sym} 1480 660 0 0 {name=l48 lab=VDDH}
C {lab_pin.sym} 1520 690 0 1 {name=l49 lab=rd0}
C {lab_pin.sym} 1520 660 0 1 {name=l50 lab=VSS}
T {replica column switch} 1540 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 860 0 0 {name=MRT0 w=36u l=0.45u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=l51 lab=rd0}
C {lab_pin.sym} -20 860 0 0 {name=l52 lab=VDDH}
C {lab_pin.sym} 20 890 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 20 860 0 1 {name=l54 lab=VSS}
T {replica read return} 40 900 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 860 0 0 {name=RT00 w=6u l=0.597u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 830 0 1 {name=l55 lab=g00}
C {lab_pin.sym} 300 890 0 1 {name=l56 lab=g01}
T {1.5 % step} 340 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 860 0 0 {name=MT00 w=40u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 830 0 1 {name=l57 lab=g00}
C {lab_pin.sym} 580 860 0 0 {name=l58 lab=tb0}
C {lab_pin.sym} 620 890 0 1 {name=l59 lab=g01}
C {lab_pin.sym} 620 860 0 1 {name=l60 lab=VSS}
T {bypass, on when the bit is 0} 640 900 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 860 0 0 {name=RT01 w=6u l=1.463u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 830 0 1 {name=l61 lab=g01}
C {lab_pin.sym} 900 890 0 1 {name=l62 lab=g02}
T {3 % step} 940 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 860 0 0 {name=MT01 w=40u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 830 0 1 {name=l63 lab=g01}
C {lab_pin.sym} 1180 860 0 0 {name=l64 lab=tb1}
C {lab_pin.sym} 1220 890 0 1 {name=l65 lab=g02}
C {lab_pin.sym} 1220 860 0 1 {name=l66 lab=VSS}
T {bypass, on when the bit is 0} 1240 900 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 860 0 0 {name=RT02 w=6u l=3.195u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 830 0 1 {name=l67 lab=g02}
C {lab_pin.sym} 1500 890 0 1 {name=l68 lab=g03}
T {6 % step} 1540 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1060 0 0 {name=MT02 w=40u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 1 {name=l69 lab=g02}
C {lab_pin.sym} -20 1060 0 0 {name=l70 lab=tb2}
C {lab_pin.sym} 20 1090 0 1 {name=l71 lab=g03}
C {lab_pin.sym} 20 1060 0 1 {name=l72 lab=VSS}
T {bypass, on when the bit is 0} 40 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 1060 0 0 {name=RT03 w=6u l=6.66u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1030 0 1 {name=l73 lab=g03}
C {lab_pin.sym} 300 1090 0 1 {name=l74 lab=ra0}
T {12 % step} 340 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1060 0 0 {name=MT03 w=40u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1030 0 1 {name=l75 lab=g03}
C {lab_pin.sym} 580 1060 0 0 {name=l76 lab=tb3}
C {lab_pin.sym} 620 1090 0 1 {name=l77 lab=ra0}
C {lab_pin.sym} 620 1060 0 1 {name=l78 lab=VSS}
T {bypass, on when the bit is 0} 640 1100 0 0 0.2 0.2 {}
T {Reference t1, 6.5 kohm} -60 1330 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1420 0 0 {name=MBL1 w=24u l=0.45u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1390 0 1 {name=l79 lab=BX1}
C {lab_pin.sym} -20 1420 0 0 {name=l80 lab=VDDH}
C {lab_pin.sym} 20 1450 0 1 {name=l81 lab=rbl1}
C {lab_pin.sym} 20 1420 0 1 {name=l82 lab=VSS}
T {replica column switch} 40 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 1420 0 0 {name=CBX1 model=cap_cmim w=8.625u l=8.625u m=1 spiceprefix=X}
C {lab_pin.sym} 300 1390 0 1 {name=l83 lab=BX1}
C {lab_pin.sym} 300 1450 0 1 {name=l84 lab=VSS}
T {rest of the 392 fF of the data bit line at 40 mV (tt), after the switch replica} 340 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1420 0 0 {name=MLC1 w=24u l=0.45u ng=4 m=15 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1390 0 1 {name=l225 lab=BX1}
C {lab_pin.sym} 1780 1420 0 0 {name=l226 lab=VSS}
C {lab_pin.sym} 1820 1450 0 1 {name=l227 lab=VSS}
C {lab_pin.sym} 1820 1420 0 1 {name=l228 lab=VSS}
T {drains of the fifteen unselected column switches, so the replica follows the junctions of the data bit line} 1840 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1820 0 0 {name=MKBX1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1790 0 1 {name=l253 lab=BX1}
C {lab_pin.sym} 880 1820 0 0 {name=l254 lab=VSS}
C {lab_pin.sym} 920 1850 0 1 {name=l255 lab=VSS}
C {lab_pin.sym} 920 1820 0 1 {name=l256 lab=VSS}
T {BLC line keeper replica, held off so that the replica carries the junction of the data bit line} 940 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1820 0 0 {name=MKBL1 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1790 0 1 {name=l257 lab=rbl1}
C {lab_pin.sym} 1180 1820 0 0 {name=l258 lab=VSS}
C {lab_pin.sym} 1220 1850 0 1 {name=l259 lab=VSS}
C {lab_pin.sym} 1220 1820 0 1 {name=l260 lab=VSS}
T {BL0 column keeper replica, held off} 1240 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1820 0 0 {name=MKSL1 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1790 0 1 {name=l261 lab=rc1}
C {lab_pin.sym} 1480 1820 0 0 {name=l262 lab=VSS}
C {lab_pin.sym} 1520 1850 0 1 {name=l263 lab=VSS}
C {lab_pin.sym} 1520 1820 0 1 {name=l264 lab=VSS}
T {SL0 column keeper replica, held off} 1540 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1820 0 0 {name=MKRT1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1790 0 1 {name=l265 lab=rd1}
C {lab_pin.sym} 1780 1820 0 0 {name=l266 lab=VSS}
C {lab_pin.sym} 1820 1850 0 1 {name=l267 lab=VSS}
C {lab_pin.sym} 1820 1820 0 1 {name=l268 lab=VSS}
T {SLC line keeper replica, held off} 1840 1860 0 0 0.2 0.2 {}
C {capa.sym} 600 1420 0 0 {name=CWB1 value=20f m=1}
C {lab_pin.sym} 600 1390 0 1 {name=l85 lab=rbl1}
C {lab_pin.sym} 600 1450 0 1 {name=l86 lab=VSS}
T {estimated wire load of the bit line and the unselected cells} 640 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 1420 0 0 {name=RB1 w=2u l=43.87u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 1390 0 1 {name=l87 lab=rbl1}
C {lab_pin.sym} 900 1450 0 1 {name=l88 lab=g10}
T {0.88 of the reference, trim chain below} 940 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1420 0 0 {name=MAC1 w=12u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1390 0 1 {name=l89 lab=ra1}
C {lab_pin.sym} 1180 1420 0 0 {name=l90 lab=VDDH}
C {lab_pin.sym} 1220 1450 0 1 {name=l91 lab=rc1}
C {lab_pin.sym} 1220 1420 0 1 {name=l92 lab=VSS}
T {replica access device, held on} 1240 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1420 0 0 {name=MSL1 w=24u l=0.45u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1390 0 1 {name=l93 lab=rc1}
C {lab_pin.sym} 1480 1420 0 0 {name=l94 lab=VDDH}
C {lab_pin.sym} 1520 1450 0 1 {name=l95 lab=rd1}
C {lab_pin.sym} 1520 1420 0 1 {name=l96 lab=VSS}
T {replica column switch} 1540 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1620 0 0 {name=MRT1 w=36u l=0.45u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1590 0 1 {name=l97 lab=rd1}
C {lab_pin.sym} -20 1620 0 0 {name=l98 lab=VDDH}
C {lab_pin.sym} 20 1650 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 20 1620 0 1 {name=l100 lab=VSS}
T {replica read return} 40 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 1620 0 0 {name=RT10 w=2u l=0.482u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1590 0 1 {name=l101 lab=g10}
C {lab_pin.sym} 300 1650 0 1 {name=l102 lab=g11}
T {1.5 % step} 340 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1620 0 0 {name=MT10 w=40u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1590 0 1 {name=l103 lab=g10}
C {lab_pin.sym} 580 1620 0 0 {name=l104 lab=tb0}
C {lab_pin.sym} 620 1650 0 1 {name=l105 lab=g11}
C {lab_pin.sym} 620 1620 0 1 {name=l106 lab=VSS}
T {bypass, on when the bit is 0} 640 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 1620 0 0 {name=RT11 w=2u l=1.235u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 1590 0 1 {name=l107 lab=g11}
C {lab_pin.sym} 900 1650 0 1 {name=l108 lab=g12}
T {3 % step} 940 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1620 0 0 {name=MT11 w=40u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1590 0 1 {name=l109 lab=g11}
C {lab_pin.sym} 1180 1620 0 0 {name=l110 lab=tb1}
C {lab_pin.sym} 1220 1650 0 1 {name=l111 lab=g12}
C {lab_pin.sym} 1220 1620 0 1 {name=l112 lab=VSS}
T {bypass, on when the bit is 0} 1240 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 1620 0 0 {name=RT12 w=2u l=2.739u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1590 0 1 {name=l113 lab=g12}
C {lab_pin.sym} 1500 1650 0 1 {name=l114 lab=g13}
T {6 % step} 1540 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1820 0 0 {name=MT12 w=40u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 1 {name=l115 lab=g12}
C {lab_pin.sym} -20 1820 0 0 {name=l116 lab=tb2}
C {lab_pin.sym} 20 1850 0 1 {name=l117 lab=g13}
C {lab_pin.sym} 20 1820 0 1 {name=l118 lab=VSS}
T {bypass, on when the bit is 0} 40 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 1820 0 0 {name=RT13 w=2u l=5.749u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1790 0 1 {name=l119 lab=g13}
C {lab_pin.sym} 300 1850 0 1 {name=l120 lab=ra1}
T {12 % step} 340 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1820 0 0 {name=MT13 w=40u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1790 0 1 {name=l121 lab=g13}
C {lab_pin.sym} 580 1820 0 0 {name=l122 lab=tb3}
C {lab_pin.sym} 620 1850 0 1 {name=l123 lab=ra1}
C {lab_pin.sym} 620 1820 0 1 {name=l124 lab=VSS}
T {bypass, on when the bit is 0} 640 1860 0 0 0.2 0.2 {}
T {Reference t2, 8.0 kohm} -60 2090 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2180 0 0 {name=MBL2 w=24u l=0.45u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2150 0 1 {name=l125 lab=BX2}
C {lab_pin.sym} -20 2180 0 0 {name=l126 lab=VDDH}
C {lab_pin.sym} 20 2210 0 1 {name=l127 lab=rbl2}
C {lab_pin.sym} 20 2180 0 1 {name=l128 lab=VSS}
T {replica column switch} 40 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 2180 0 0 {name=CBX2 model=cap_cmim w=8.59u l=8.59u m=1 spiceprefix=X}
C {lab_pin.sym} 300 2150 0 1 {name=l129 lab=BX2}
C {lab_pin.sym} 300 2210 0 1 {name=l130 lab=VSS}
T {rest of the 392 fF of the data bit line at 40 mV (tt), after the switch replica} 340 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 2180 0 0 {name=MLC2 w=24u l=0.45u ng=4 m=15 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2150 0 1 {name=l229 lab=BX2}
C {lab_pin.sym} 1780 2180 0 0 {name=l230 lab=VSS}
C {lab_pin.sym} 1820 2210 0 1 {name=l231 lab=VSS}
C {lab_pin.sym} 1820 2180 0 1 {name=l232 lab=VSS}
T {drains of the fifteen unselected column switches, so the replica follows the junctions of the data bit line} 1840 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 2580 0 0 {name=MKBX2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2550 0 1 {name=l269 lab=BX2}
C {lab_pin.sym} 880 2580 0 0 {name=l270 lab=VSS}
C {lab_pin.sym} 920 2610 0 1 {name=l271 lab=VSS}
C {lab_pin.sym} 920 2580 0 1 {name=l272 lab=VSS}
T {BLC line keeper replica, held off so that the replica carries the junction of the data bit line} 940 2620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2580 0 0 {name=MKBL2 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2550 0 1 {name=l273 lab=rbl2}
C {lab_pin.sym} 1180 2580 0 0 {name=l274 lab=VSS}
C {lab_pin.sym} 1220 2610 0 1 {name=l275 lab=VSS}
C {lab_pin.sym} 1220 2580 0 1 {name=l276 lab=VSS}
T {BL0 column keeper replica, held off} 1240 2620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 2580 0 0 {name=MKSL2 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2550 0 1 {name=l277 lab=rc2}
C {lab_pin.sym} 1480 2580 0 0 {name=l278 lab=VSS}
C {lab_pin.sym} 1520 2610 0 1 {name=l279 lab=VSS}
C {lab_pin.sym} 1520 2580 0 1 {name=l280 lab=VSS}
T {SL0 column keeper replica, held off} 1540 2620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 2580 0 0 {name=MKRT2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2550 0 1 {name=l281 lab=rd2}
C {lab_pin.sym} 1780 2580 0 0 {name=l282 lab=VSS}
C {lab_pin.sym} 1820 2610 0 1 {name=l283 lab=VSS}
C {lab_pin.sym} 1820 2580 0 1 {name=l284 lab=VSS}
T {SLC line keeper replica, held off} 1840 2620 0 0 0.2 0.2 {}
C {capa.sym} 600 2180 0 0 {name=CWB2 value=20f m=1}
C {lab_pin.sym} 600 2150 0 1 {name=l131 lab=rbl2}
C {lab_pin.sym} 600 2210 0 1 {name=l132 lab=VSS}
T {estimated wire load of the bit line and the unselected cells} 640 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 2180 0 0 {name=RB2 w=2u l=54.05u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 2150 0 1 {name=l133 lab=rbl2}
C {lab_pin.sym} 900 2210 0 1 {name=l134 lab=g20}
T {0.88 of the reference, trim chain below} 940 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2180 0 0 {name=MAC2 w=12u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2150 0 1 {name=l135 lab=ra2}
C {lab_pin.sym} 1180 2180 0 0 {name=l136 lab=VDDH}
C {lab_pin.sym} 1220 2210 0 1 {name=l137 lab=rc2}
C {lab_pin.sym} 1220 2180 0 1 {name=l138 lab=VSS}
T {replica access device, held on} 1240 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 2180 0 0 {name=MSL2 w=24u l=0.45u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2150 0 1 {name=l139 lab=rc2}
C {lab_pin.sym} 1480 2180 0 0 {name=l140 lab=VDDH}
C {lab_pin.sym} 1520 2210 0 1 {name=l141 lab=rd2}
C {lab_pin.sym} 1520 2180 0 1 {name=l142 lab=VSS}
T {replica column switch} 1540 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2380 0 0 {name=MRT2 w=36u l=0.45u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2350 0 1 {name=l143 lab=rd2}
C {lab_pin.sym} -20 2380 0 0 {name=l144 lab=VDDH}
C {lab_pin.sym} 20 2410 0 1 {name=l145 lab=VSS}
C {lab_pin.sym} 20 2380 0 1 {name=l146 lab=VSS}
T {replica read return} 40 2420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 2380 0 0 {name=RT20 w=2u l=0.656u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 2350 0 1 {name=l147 lab=g20}
C {lab_pin.sym} 300 2410 0 1 {name=l148 lab=g21}
T {1.5 % step} 340 2420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2380 0 0 {name=MT20 w=40u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2350 0 1 {name=l149 lab=g20}
C {lab_pin.sym} 580 2380 0 0 {name=l150 lab=tb0}
C {lab_pin.sym} 620 2410 0 1 {name=l151 lab=g21}
C {lab_pin.sym} 620 2380 0 1 {name=l152 lab=VSS}
T {bypass, on when the bit is 0} 640 2420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 2380 0 0 {name=RT21 w=2u l=1.582u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 2350 0 1 {name=l153 lab=g21}
C {lab_pin.sym} 900 2410 0 1 {name=l154 lab=g22}
T {3 % step} 940 2420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2380 0 0 {name=MT21 w=40u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2350 0 1 {name=l155 lab=g21}
C {lab_pin.sym} 1180 2380 0 0 {name=l156 lab=tb1}
C {lab_pin.sym} 1220 2410 0 1 {name=l157 lab=g22}
C {lab_pin.sym} 1220 2380 0 1 {name=l158 lab=VSS}
T {bypass, on when the bit is 0} 1240 2420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 2380 0 0 {name=RT22 w=2u l=3.434u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 2350 0 1 {name=l159 lab=g22}
C {lab_pin.sym} 1500 2410 0 1 {name=l160 lab=g23}
T {6 % step} 1540 2420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2580 0 0 {name=MT22 w=40u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2550 0 1 {name=l161 lab=g22}
C {lab_pin.sym} -20 2580 0 0 {name=l162 lab=tb2}
C {lab_pin.sym} 20 2610 0 1 {name=l163 lab=g23}
C {lab_pin.sym} 20 2580 0 1 {name=l164 lab=VSS}
T {bypass, on when the bit is 0} 40 2620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 2580 0 0 {name=RT23 w=2u l=7.137u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 2550 0 1 {name=l165 lab=g23}
C {lab_pin.sym} 300 2610 0 1 {name=l166 lab=ra2}
T {12 % step} 340 2620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2580 0 0 {name=MT23 w=40u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2550 0 1 {name=l167 lab=g23}
C {lab_pin.sym} 580 2580 0 0 {name=l168 lab=tb3}
C {lab_pin.sym} 620 2610 0 1 {name=l169 lab=ra2}
C {lab_pin.sym} 620 2580 0 1 {name=l170 lab=VSS}
T {bypass, on when the bit is 0} 640 2620 0 0 0.2 0.2 {}
T {Reference t3, 29.7 kohm} -60 2850 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2940 0 0 {name=MBL3 w=24u l=0.45u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2910 0 1 {name=l171 lab=BX3}
C {lab_pin.sym} -20 2940 0 0 {name=l172 lab=VDDH}
C {lab_pin.sym} 20 2970 0 1 {name=l173 lab=rbl3}
C {lab_pin.sym} 20 2940 0 1 {name=l174 lab=VSS}
T {replica column switch} 40 2980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 2940 0 0 {name=CBX3 model=cap_cmim w=8.71u l=8.71u m=1 spiceprefix=X}
C {lab_pin.sym} 300 2910 0 1 {name=l175 lab=BX3}
C {lab_pin.sym} 300 2970 0 1 {name=l176 lab=VSS}
T {rest of the 392 fF of the data bit line at 40 mV (tt), after the switch replica} 340 2980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 2940 0 0 {name=MLC3 w=24u l=0.45u ng=4 m=15 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2910 0 1 {name=l233 lab=BX3}
C {lab_pin.sym} 1780 2940 0 0 {name=l234 lab=VSS}
C {lab_pin.sym} 1820 2970 0 1 {name=l235 lab=VSS}
C {lab_pin.sym} 1820 2940 0 1 {name=l236 lab=VSS}
T {drains of the fifteen unselected column switches, so the replica follows the junctions of the data bit line} 1840 2980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 3340 0 0 {name=MKBX3 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 3310 0 1 {name=l285 lab=BX3}
C {lab_pin.sym} 880 3340 0 0 {name=l286 lab=VSS}
C {lab_pin.sym} 920 3370 0 1 {name=l287 lab=VSS}
C {lab_pin.sym} 920 3340 0 1 {name=l288 lab=VSS}
T {BLC line keeper replica, held off so that the replica carries the junction of the data bit line} 940 3380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 3340 0 0 {name=MKBL3 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3310 0 1 {name=l289 lab=rbl3}
C {lab_pin.sym} 1180 3340 0 0 {name=l290 lab=VSS}
C {lab_pin.sym} 1220 3370 0 1 {name=l291 lab=VSS}
C {lab_pin.sym} 1220 3340 0 1 {name=l292 lab=VSS}
T {BL0 column keeper replica, held off} 1240 3380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 3340 0 0 {name=MKSL3 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 3310 0 1 {name=l293 lab=rc3}
C {lab_pin.sym} 1480 3340 0 0 {name=l294 lab=VSS}
C {lab_pin.sym} 1520 3370 0 1 {name=l295 lab=VSS}
C {lab_pin.sym} 1520 3340 0 1 {name=l296 lab=VSS}
T {SL0 column keeper replica, held off} 1540 3380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 3340 0 0 {name=MKRT3 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 3310 0 1 {name=l297 lab=rd3}
C {lab_pin.sym} 1780 3340 0 0 {name=l298 lab=VSS}
C {lab_pin.sym} 1820 3370 0 1 {name=l299 lab=VSS}
C {lab_pin.sym} 1820 3340 0 1 {name=l300 lab=VSS}
T {SLC line keeper replica, held off} 1840 3380 0 0 0.2 0.2 {}
C {capa.sym} 600 2940 0 0 {name=CWB3 value=20f m=1}
C {lab_pin.sym} 600 2910 0 1 {name=l177 lab=rbl3}
C {lab_pin.sym} 600 2970 0 1 {name=l178 lab=VSS}
T {estimated wire load of the bit line and the unselected cells} 640 2980 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 2940 0 0 {name=RB3 w=1u l=100.87u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 2910 0 1 {name=l179 lab=rbl3}
C {lab_pin.sym} 900 2970 0 1 {name=l180 lab=g30}
T {0.88 of the reference, trim chain below} 940 2980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2940 0 0 {name=MAC3 w=12u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2910 0 1 {name=l181 lab=ra3}
C {lab_pin.sym} 1180 2940 0 0 {name=l182 lab=VDDH}
C {lab_pin.sym} 1220 2970 0 1 {name=l183 lab=rc3}
C {lab_pin.sym} 1220 2940 0 1 {name=l184 lab=VSS}
T {replica access device, held on} 1240 2980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 2940 0 0 {name=MSL3 w=24u l=0.45u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2910 0 1 {name=l185 lab=rc3}
C {lab_pin.sym} 1480 2940 0 0 {name=l186 lab=VDDH}
C {lab_pin.sym} 1520 2970 0 1 {name=l187 lab=rd3}
C {lab_pin.sym} 1520 2940 0 1 {name=l188 lab=VSS}
T {replica column switch} 1540 2980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3140 0 0 {name=MRT3 w=36u l=0.45u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3110 0 1 {name=l189 lab=rd3}
C {lab_pin.sym} -20 3140 0 0 {name=l190 lab=VDDH}
C {lab_pin.sym} 20 3170 0 1 {name=l191 lab=VSS}
C {lab_pin.sym} 20 3140 0 1 {name=l192 lab=VSS}
T {replica read return} 40 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 3140 0 0 {name=RT30 w=1u l=1.453u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 3110 0 1 {name=l193 lab=g30}
C {lab_pin.sym} 300 3170 0 1 {name=l194 lab=g31}
T {1.5 % step} 340 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3140 0 0 {name=MT30 w=10u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 3110 0 1 {name=l195 lab=g30}
C {lab_pin.sym} 580 3140 0 0 {name=l196 lab=tb0}
C {lab_pin.sym} 620 3170 0 1 {name=l197 lab=g31}
C {lab_pin.sym} 620 3140 0 1 {name=l198 lab=VSS}
T {bypass, on when the bit is 0} 640 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 3140 0 0 {name=RT31 w=1u l=3.177u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 3110 0 1 {name=l199 lab=g31}
C {lab_pin.sym} 900 3170 0 1 {name=l200 lab=g32}
T {3 % step} 940 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3140 0 0 {name=MT31 w=10u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3110 0 1 {name=l201 lab=g31}
C {lab_pin.sym} 1180 3140 0 0 {name=l202 lab=tb1}
C {lab_pin.sym} 1220 3170 0 1 {name=l203 lab=g32}
C {lab_pin.sym} 1220 3140 0 1 {name=l204 lab=VSS}
T {bypass, on when the bit is 0} 1240 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 3140 0 0 {name=RT32 w=1u l=6.625u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 3110 0 1 {name=l205 lab=g32}
C {lab_pin.sym} 1500 3170 0 1 {name=l206 lab=g33}
T {6 % step} 1540 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3340 0 0 {name=MT32 w=10u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3310 0 1 {name=l207 lab=g32}
C {lab_pin.sym} -20 3340 0 0 {name=l208 lab=tb2}
C {lab_pin.sym} 20 3370 0 1 {name=l209 lab=g33}
C {lab_pin.sym} 20 3340 0 1 {name=l210 lab=VSS}
T {bypass, on when the bit is 0} 40 3380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 3340 0 0 {name=RT33 w=1u l=13.52u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 3310 0 1 {name=l211 lab=g33}
C {lab_pin.sym} 300 3370 0 1 {name=l212 lab=ra3}
T {12 % step} 340 3380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3340 0 0 {name=MT33 w=10u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 3310 0 1 {name=l213 lab=g33}
C {lab_pin.sym} 580 3340 0 0 {name=l214 lab=tb3}
C {lab_pin.sym} 620 3370 0 1 {name=l215 lab=ra3}
C {lab_pin.sym} 620 3340 0 1 {name=l216 lab=VSS}
T {bypass, on when the bit is 0} 640 3380 0 0 0.2 0.2 {}
T {Trim switch dummy of the data leg} -60 3610 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3700 0 0 {name=MDUM w=40u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3670 0 1 {name=l217 lab=RETS}
C {lab_pin.sym} -20 3700 0 0 {name=l218 lab=VDD}
C {lab_pin.sym} 20 3730 0 1 {name=l219 lab=VSS}
C {lab_pin.sym} 20 3700 0 1 {name=l220 lab=VSS}
T {one trim switch in series with the data return} 40 3740 0 0 0.2 0.2 {}
