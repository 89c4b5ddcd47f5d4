v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname W=@W L=@L fingers=@fingers ratio=@ratio dummies=@dummies"
template="name=x1 W=2 L=2 fingers=2 ratio=2 dummies=1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 -60 50 60 50 {}
L 4 -60 -50 -60 50 {}
L 4 60 -50 60 50 {}
L 4 -60 -20 -80 -20 {}
L 4 60 -20 80 -20 {}
L 4 -60 20 -80 20 {}
L 4 60 20 80 20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=IN dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=OUT dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=S dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=B dir=inout}
T {IN} -55 -26 0 0 0.2 0.2 {}
T {OUT} 55 -26 0 1 0.2 0.2 {}
T {S} -55 14 0 0 0.2 0.2 {}
T {B} 55 14 0 1 0.2 0.2 {}
T {@symname} -60 -74 0 0 0.25 0.25 {}
T {@name} -60 54 0 0 0.25 0.25 {}
T {W=@W} 66 54 0 0 0.18 0.18 {layer=13}
T {L=@L} 66 68 0 0 0.18 0.18 {layer=13}
T {fingers=@fingers} 66 82 0 0 0.18 0.18 {layer=13}
T {ratio=@ratio} 66 96 0 0 0.18 0.18 {layer=13}
T {dummies=@dummies} 66 110 0 0 0.18 0.18 {layer=13}
