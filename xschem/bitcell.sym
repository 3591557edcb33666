v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname mode=@mode state=@state rfixed=@rfixed"
template="name=X1 mode=0 state=0 rfixed=5k"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
L 4 -60 0 -40 0 {}
L 4 40 0 60 0 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=BL dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=SL dir=inout}
B 5 -62.5 -2.5 -57.5 2.5 {name=WL dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=VSS dir=inout}
T {@symname} -30 -10 0 0 0.2 0.2 {}
T {@name} 45 -55 0 0 0.2 0.2 {}
T {BL} 5 -55 0 0 0.15 0.15 {layer=7}
T {SL} 5 45 0 0 0.15 0.15 {layer=7}
T {WL} -55 -15 0 0 0.15 0.15 {layer=7}
T {VSS} 40 -15 0 0 0.15 0.15 {layer=7}
