v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {STT-MRAM bit cell} -240 -260 0 0 0.4 0.4 {}
T {w=4u: about 360 ohm on at WL = 3.3 V, tt, sized for the write current} 40 30 0 0 0.2 0.2 {}
T {wire load: via stack to the MTJ bottom electrode} 140 -90 0 0 0.2 0.2 {}
T {BL to SL writes 0 (P)} 40 -160 0 0 0.2 0.2 {}
C {iopin.sym} -220 -200 0 0 {name=p1 lab=BL}
C {iopin.sym} -220 -170 0 0 {name=p2 lab=SL}
C {ipin.sym} -220 -140 0 0 {name=p3 lab=WL}
C {iopin.sym} -220 -110 0 0 {name=p4 lab=VSS}
C {mtj.sym} 0 -90 0 0 {name=N1 model=mtj_cell mode=\{mode\} state=\{state\} rfixed=\{rfixed\}}
C {lab_pin.sym} 0 -120 0 0 {name=l1 lab=BL}
N 0 -60 0 -30 {lab=bottom}
C {lab_pin.sym} 0 -60 2 0 {name=l6 lab=bottom}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 0 0 0 {name=M1
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -40 0 0 0 {name=l2 lab=WL}
C {lab_pin.sym} 0 30 0 0 {name=l3 lab=SL}
C {lab_pin.sym} 0 0 2 0 {name=l4 lab=VSS}
N 0 -45 120 -45 {lab=bottom}
C {capa.sym} 120 -15 0 0 {name=Cwire value=0.5f m=1}
C {lab_pin.sym} 120 15 0 0 {name=l5 lab=VSS}
C {code_shown.sym} -220 60 0 0 {name=MODELS only_toplevel=false value=".model mtj_cell mtj"}
