v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=mtj
format="@name @pinlist @model mode=@mode state=@state rfixed=@rfixed"
template="name=N1 model=mtj_cell mode=0 state=0 rfixed=5k"
}
V {}
S {}
E {}
L 4 0 -30 0 -12 {}
L 4 0 12 0 30 {}
L 4 -15 -12 15 -12 {}
L 4 -15 -4 15 -4 {}
L 4 -15 4 15 4 {}
L 4 -15 12 15 12 {}
L 4 -15 -12 -15 12 {}
L 4 15 -12 15 12 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=p dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=n dir=inout}
T {@name} 20 -25 0 0 0.2 0.2 {}
T {@model} 20 -10 0 0 0.2 0.2 {}
T {mode=@mode state=@state} 20 5 0 0 0.15 0.15 {}
T {p} 5 -28 0 0 0.15 0.15 {layer=7}
T {n} 5 18 0 0 0.15 0.15 {layer=7}
