v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname W=@W L=@L fingers=@fingers dummies=@dummies"
template="name=x1 W=4 L=4 fingers=4 dummies=1"
}
V {}
S {}
E {}
L 4 -60 -70 60 -70 {}
L 4 -60 70 60 70 {}
L 4 -60 -70 -60 70 {}
L 4 60 -70 60 70 {}
L 4 60 -40 80 -40 {}
L 4 60 0 80 0 {}
L 4 -60 -40 -80 -40 {}
L 4 -60 0 -80 0 {}
L 4 -60 40 -80 40 {}
L 4 60 40 80 40 {}
B 5 77.5 -42.5 82.5 -37.5 {name=DA dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=DB dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=GA dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=GB dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=S dir=inout}
B 5 77.5 37.5 82.5 42.5 {name=B dir=inout}
T {DA} 55 -46 0 1 0.2 0.2 {}
T {DB} 55 -6 0 1 0.2 0.2 {}
T {GA} -55 -46 0 0 0.2 0.2 {}
T {GB} -55 -6 0 0 0.2 0.2 {}
T {S} -55 34 0 0 0.2 0.2 {}
T {B} 55 34 0 1 0.2 0.2 {}
T {@symname} -60 -94 0 0 0.25 0.25 {}
T {@name} -60 74 0 0 0.25 0.25 {}
T {W=@W} 66 74 0 0 0.18 0.18 {layer=13}
T {L=@L} 66 88 0 0 0.18 0.18 {layer=13}
T {fingers=@fingers} 66 102 0 0 0.18 0.18 {layer=13}
T {dummies=@dummies} 66 116 0 0 0.18 0.18 {layer=13}
