v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname W=@W L=@L fingers=@fingers"
template="name=x1 W=1 L=0.5 fingers=1"
}
V {}
S {}
E {}
L 4 -60 -70 60 -70 {}
L 4 -60 70 60 70 {}
L 4 -60 -70 -60 70 {}
L 4 60 -70 60 70 {}
L 4 60 -40 80 -40 {}
L 4 -60 -40 -80 -40 {}
L 4 60 0 80 0 {}
L 4 60 40 80 40 {}
B 5 77.5 -42.5 82.5 -37.5 {name=D dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=G dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=S dir=inout}
B 5 77.5 37.5 82.5 42.5 {name=B dir=inout}
T {D} 55 -46 0 1 0.2 0.2 {}
T {G} -55 -46 0 0 0.2 0.2 {}
T {S} 55 -6 0 1 0.2 0.2 {}
T {B} 55 34 0 1 0.2 0.2 {}
T {@symname} -60 -94 0 0 0.25 0.25 {}
T {@name} -60 74 0 0 0.25 0.25 {}
T {W=@W} 66 74 0 0 0.18 0.18 {layer=13}
T {L=@L} 66 88 0 0 0.18 0.18 {layer=13}
T {fingers=@fingers} 66 102 0 0 0.18 0.18 {layer=13}
