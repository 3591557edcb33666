v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {VBL precharge source} 0 -300 0 0 0.6 0.6 {}
C {iopin.sym} 0 -180 0 0 {name=p1 lab=VBL}
C {ipin.sym} 140 -180 0 0 {name=p2 lab=EN}
C {ipin.sym} 280 -180 0 0 {name=p3 lab=VCLAMP}
C {ipin.sym} 420 -180 0 0 {name=p4 lab=VBN}
C {iopin.sym} 560 -180 0 0 {name=p5 lab=VDD}
C {iopin.sym} 700 -180 0 0 {name=p6 lab=VSS}
T {enable complement} -60 10 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=MIP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 130 0 1 {name=l3 lab=enb}
C {lab_pin.sym} 20 100 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MIN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l5 lab=enb}
C {lab_pin.sym} 280 100 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 320 130 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 320 100 0 1 {name=l8 lab=VSS}
T {flipped follower} -60 370 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 460 0 0 {name=MPX w=1u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} -20 460 0 0 {name=l10 lab=enb}
C {lab_pin.sym} 20 490 0 1 {name=l11 lab=x}
C {lab_pin.sym} 20 460 0 1 {name=l12 lab=VDD}
T {about 10 uA into x while enabled} 40 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 460 0 0 {name=MF w=20u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 430 0 1 {name=l13 lab=x}
C {lab_pin.sym} 280 460 0 0 {name=l14 lab=vcf}
C {lab_pin.sym} 320 490 0 1 {name=l15 lab=VBL}
C {lab_pin.sym} 320 460 0 1 {name=l16 lab=VSS}
T {sets VBL near a clamp's source at mid current} 340 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 460 0 0 {name=M2 w=10u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 430 0 1 {name=l17 lab=VBL}
C {lab_pin.sym} 580 460 0 0 {name=l18 lab=x}
C {lab_pin.sym} 620 490 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 620 460 0 1 {name=l20 lab=VSS}
T {sinks the gate charge that lifts the lines} 640 500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 460 0 0 {name=CB model=cap_cmim w=2.2u l=2.2u m=1 spiceprefix=X}
C {lab_pin.sym} 900 430 0 1 {name=l21 lab=EN}
C {lab_pin.sym} 900 490 0 1 {name=l22 lab=x}
T {lifts x towards M2's threshold as EN rises, so the sink is ready before the gate edges} 940 500 0 0 0.2 0.2 {}
T {source follower} -60 730 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 820 0 0 {name=MPH w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 790 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} -20 820 0 0 {name=l24 lab=enb}
C {lab_pin.sym} 20 850 0 1 {name=l25 lab=hd}
C {lab_pin.sym} 20 820 0 1 {name=l26 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 820 0 0 {name=MH w=40u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 790 0 1 {name=l27 lab=hd}
C {lab_pin.sym} 280 820 0 0 {name=l28 lab=vcf}
C {lab_pin.sym} 320 850 0 1 {name=l29 lab=VBL}
C {lab_pin.sym} 320 820 0 1 {name=l30 lab=VSS}
T {charges five lines from VSS and carries the legs' current while PBL is on} 340 860 0 0 0.2 0.2 {}
T {idle} -60 1090 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1180 0 0 {name=MXO w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1150 0 1 {name=l31 lab=x}
C {lab_pin.sym} -20 1180 0 0 {name=l32 lab=enb}
C {lab_pin.sym} 20 1210 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 20 1180 0 1 {name=l34 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1180 0 0 {name=MKF w=40u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1150 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 280 1180 0 0 {name=l36 lab=vcf}
C {lab_pin.sym} 320 1210 0 1 {name=l37 lab=VBL}
C {lab_pin.sym} 320 1180 0 1 {name=l38 lab=VSS}
T {keeps VBL near its read level while idle, so a read start swings no clamp source and kicks no VCLAMP} 340 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1180 0 0 {name=MKS w=2u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1150 0 1 {name=l91 lab=VBL}
C {lab_pin.sym} 580 1180 0 0 {name=l92 lab=VBN}
C {lab_pin.sym} 620 1210 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} 620 1180 0 1 {name=l94 lab=VSS}
T {2 uA keeper sink} 640 1220 0 0 0.2 0.2 {}
T {wire loads} -60 1450 0 0 0.4 0.4 {}
C {capa.sym} 0 1540 0 0 {name=CWX value=2f m=1}
C {lab_pin.sym} 0 1510 0 1 {name=l39 lab=x}
C {lab_pin.sym} 0 1570 0 1 {name=l40 lab=VSS}
T {wire load} 40 1580 0 0 0.2 0.2 {}
C {capa.sym} 300 1540 0 0 {name=CWV value=5f m=1}
C {lab_pin.sym} 300 1510 0 1 {name=l41 lab=VBL}
C {lab_pin.sym} 300 1570 0 1 {name=l42 lab=VSS}
T {wire load} 340 1580 0 0 0.2 0.2 {}
T {Filtered clamp level} -60 1490 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 1580 0 0 {name=RF w=0.5u l=80u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1550 0 1 {name=l121 lab=VCLAMP}
C {lab_pin.sym} 0 1610 0 1 {name=l122 lab=vcf}
T {the followers' gate charge lands on this filter, not on the clamps' VCLAMP} 40 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 1580 0 0 {name=CF model=cap_cmim w=32u l=32u m=1 spiceprefix=X}
C {lab_pin.sym} 300 1550 0 1 {name=l123 lab=vcf}
C {lab_pin.sym} 300 1610 0 1 {name=l124 lab=VSS}
T {1.5 pF holds vcf within about 15 mV through the followers' edges} 340 1620 0 0 0.2 0.2 {}
