v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Word-line and gate driver} 0 -300 0 0 0.6 0.6 {}
C {ipin.sym} 0 -180 0 0 {name=p1 lab=in}
C {opin.sym} 140 -180 0 0 {name=p2 lab=out}
C {opin.sym} 280 -180 0 0 {name=p3 lab=outb}
C {iopin.sym} 420 -180 0 0 {name=p4 lab=VDD}
C {iopin.sym} 560 -180 0 0 {name=p5 lab=VDDH}
C {iopin.sym} 700 -180 0 0 {name=p6 lab=VSS}
T {input complement} -60 10 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=MPI w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 130 0 1 {name=l3 lab=inb}
C {lab_pin.sym} 20 100 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MNI w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l5 lab=inb}
C {lab_pin.sym} 280 100 0 0 {name=l6 lab=in}
C {lab_pin.sym} 320 130 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 320 100 0 1 {name=l8 lab=VSS}
T {level shifter} -60 370 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 460 0 0 {name=MN1 w=20u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l9 lab=outb}
C {lab_pin.sym} -20 460 0 0 {name=l10 lab=in}
C {lab_pin.sym} 20 490 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 460 0 1 {name=l12 lab=VSS}
T {pulls outb down against the pull-up at sf, -40 C, 1.08 V} 40 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 460 0 0 {name=MN2 w=20u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 430 0 1 {name=l13 lab=nb}
C {lab_pin.sym} 280 460 0 0 {name=l14 lab=inb}
C {lab_pin.sym} 320 490 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 320 460 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 460 0 0 {name=MP1 w=0.6u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 430 0 1 {name=l17 lab=VDDH}
C {lab_pin.sym} 580 460 0 0 {name=l18 lab=nb}
C {lab_pin.sym} 620 490 0 1 {name=l19 lab=outb}
C {lab_pin.sym} 620 460 0 1 {name=l20 lab=VDDH}
T {outb rises in about 1 ns at the end of a cycle} 640 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 460 0 0 {name=MP2 w=0.6u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 430 0 1 {name=l21 lab=VDDH}
C {lab_pin.sym} 880 460 0 0 {name=l22 lab=outb}
C {lab_pin.sym} 920 490 0 1 {name=l23 lab=nb}
C {lab_pin.sym} 920 460 0 1 {name=l24 lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 460 0 0 {name=MK w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 430 0 1 {name=l25 lab=nb}
C {lab_pin.sym} 1180 460 0 0 {name=l26 lab=outb}
C {lab_pin.sym} 1220 490 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1220 460 0 1 {name=l28 lab=VSS}
T {holds nb low while VDD is off, so out powers up low} 1240 500 0 0 0.2 0.2 {}
T {output} -60 730 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 820 0 0 {name=MP3 w=5u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 790 0 1 {name=l29 lab=VDDH}
C {lab_pin.sym} -20 820 0 0 {name=l30 lab=outb}
C {lab_pin.sym} 20 850 0 1 {name=l31 lab=out}
C {lab_pin.sym} 20 820 0 1 {name=l32 lab=VDDH}
T {16 access gates in about 1 ns, slow enough that the word-line edge does not lift the cell} 40 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 820 0 0 {name=MN3 w=3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 790 0 1 {name=l33 lab=out}
C {lab_pin.sym} 280 820 0 0 {name=l34 lab=outb}
C {lab_pin.sym} 320 850 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 320 820 0 1 {name=l36 lab=VSS}
