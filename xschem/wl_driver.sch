v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Word-line driver} 0 -260 0 0 0.6 0.6 {}
C {ipin.sym} 0 -140 0 0 {name=p1 lab=in}
C {opin.sym} 140 -140 0 0 {name=p2 lab=out}
C {iopin.sym} 280 -140 0 0 {name=p3 lab=VDD}
C {iopin.sym} 420 -140 0 0 {name=p4 lab=VDDH}
C {iopin.sym} 560 -140 0 0 {name=p5 lab=VSS}
T {input complement} -60 10 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=MPI w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 130 0 1 {name=l2 lab=inb}
C {lab_pin.sym} -20 100 0 0 {name=l3 lab=in}
C {lab_pin.sym} 20 100 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 100 0 0 {name=MNI w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 70 0 1 {name=l5 lab=inb}
C {lab_pin.sym} 240 100 0 0 {name=l6 lab=in}
C {lab_pin.sym} 280 130 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 280 100 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 100 0 0 {name=MPR w=12u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 70 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 540 130 0 1 {name=l10 lab=inr}
C {lab_pin.sym} 500 100 0 0 {name=l11 lab=inb}
C {lab_pin.sym} 540 100 0 1 {name=l12 lab=VDD}
T {sharp edge on the pull-down gate} 580 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 100 0 0 {name=MNR w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 70 0 1 {name=l13 lab=inr}
C {lab_pin.sym} 760 100 0 0 {name=l14 lab=inb}
C {lab_pin.sym} 800 130 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 800 100 0 1 {name=l16 lab=VSS}
T {level shifter} -60 370 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 460 0 0 {name=MN1 w=40u l=0.45u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l17 lab=nA}
C {lab_pin.sym} -20 460 0 0 {name=l18 lab=inr}
C {lab_pin.sym} 20 490 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 460 0 1 {name=l20 lab=VSS}
T {25x the pull-up at sf, -40 C, 1.08 V} 60 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 460 0 0 {name=MN2 w=40u l=0.45u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 430 0 1 {name=l21 lab=nB}
C {lab_pin.sym} 240 460 0 0 {name=l22 lab=inb}
C {lab_pin.sym} 280 490 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 280 460 0 1 {name=l24 lab=VSS}
T {25x the pull-up at sf, -40 C, 1.08 V} 320 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 460 0 0 {name=MP1 w=0.3u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 430 0 1 {name=l25 lab=VDDH}
C {lab_pin.sym} 540 490 0 1 {name=l26 lab=nA}
C {lab_pin.sym} 500 460 0 0 {name=l27 lab=nB}
C {lab_pin.sym} 540 460 0 1 {name=l28 lab=VDDH}
T {weak so the pull-down wins} 580 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 460 0 0 {name=MP2 w=0.3u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 430 0 1 {name=l29 lab=VDDH}
C {lab_pin.sym} 800 490 0 1 {name=l30 lab=nB}
C {lab_pin.sym} 760 460 0 0 {name=l31 lab=nA}
C {lab_pin.sym} 800 460 0 1 {name=l32 lab=VDDH}
T {weak so the pull-down wins} 840 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 460 0 0 {name=MK w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 430 0 1 {name=l33 lab=nB}
C {lab_pin.sym} 1020 460 0 0 {name=l34 lab=nA}
C {lab_pin.sym} 1060 490 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1060 460 0 1 {name=l36 lab=VSS}
T {holds nB low while VDD is off} 1100 500 0 0 0.2 0.2 {}
C {capa.sym} 1300 460 0 0 {name=CW1 value=3f m=1}
C {lab_pin.sym} 1300 430 0 1 {name=l37 lab=nA}
C {lab_pin.sym} 1300 490 0 1 {name=l38 lab=VSS}
T {wire load} 1340 500 0 0 0.2 0.2 {}
C {capa.sym} 0 660 0 0 {name=CW2 value=3f m=1}
C {lab_pin.sym} 0 630 0 1 {name=l39 lab=nB}
C {lab_pin.sym} 0 690 0 1 {name=l40 lab=VSS}
T {wire load} 40 700 0 0 0.2 0.2 {}
T {output buffer} -60 930 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1020 0 0 {name=MP3 w=6u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 990 0 1 {name=l41 lab=VDDH}
C {lab_pin.sym} 20 1050 0 1 {name=l42 lab=n1}
C {lab_pin.sym} -20 1020 0 0 {name=l43 lab=nA}
C {lab_pin.sym} 20 1020 0 1 {name=l44 lab=VDDH}
T {skewed for the rising word line} 60 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 1020 0 0 {name=MN3 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 990 0 1 {name=l45 lab=n1}
C {lab_pin.sym} 240 1020 0 0 {name=l46 lab=nA}
C {lab_pin.sym} 280 1050 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 280 1020 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1020 0 0 {name=MP4 w=6u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 990 0 1 {name=l49 lab=VDDH}
C {lab_pin.sym} 540 1050 0 1 {name=l50 lab=n2}
C {lab_pin.sym} 500 1020 0 0 {name=l51 lab=n1}
C {lab_pin.sym} 540 1020 0 1 {name=l52 lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 1020 0 0 {name=MN4 w=10u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 990 0 1 {name=l53 lab=n2}
C {lab_pin.sym} 760 1020 0 0 {name=l54 lab=n1}
C {lab_pin.sym} 800 1050 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 800 1020 0 1 {name=l56 lab=VSS}
T {skewed for the rising word line} 840 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1020 0 0 {name=MP5 w=80u l=0.45u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 990 0 1 {name=l57 lab=VDDH}
C {lab_pin.sym} 1060 1050 0 1 {name=l58 lab=out}
C {lab_pin.sym} 1020 1020 0 0 {name=l59 lab=n2}
C {lab_pin.sym} 1060 1020 0 1 {name=l60 lab=VDDH}
T {16 access gates in 0.8 ns at slow} 1100 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1020 0 0 {name=MN5 w=8u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 990 0 1 {name=l61 lab=out}
C {lab_pin.sym} 1280 1020 0 0 {name=l62 lab=n2}
C {lab_pin.sym} 1320 1050 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1320 1020 0 1 {name=l64 lab=VSS}
C {capa.sym} 0 1220 0 0 {name=CW3 value=2f m=1}
C {lab_pin.sym} 0 1190 0 1 {name=l65 lab=n1}
C {lab_pin.sym} 0 1250 0 1 {name=l66 lab=VSS}
T {wire load} 40 1260 0 0 0.2 0.2 {}
C {capa.sym} 260 1220 0 0 {name=CW4 value=4f m=1}
C {lab_pin.sym} 260 1190 0 1 {name=l67 lab=n2}
C {lab_pin.sym} 260 1250 0 1 {name=l68 lab=VSS}
T {wire load} 300 1260 0 0 0.2 0.2 {}
