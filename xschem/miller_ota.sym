v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -70 60 -70 {}
L 4 -60 110 60 110 {}
L 4 -60 -70 -60 110 {}
L 4 60 -70 60 110 {}
L 4 0 -70 0 -90 {}
L 4 0 110 0 130 {}
L 4 -60 -40 -80 -40 {}
L 4 -60 0 -80 0 {}
L 4 60 0 80 0 {}
L 4 -60 40 -80 40 {}
L 4 -60 80 -80 80 {}
B 5 -2.5 -92.5 2.5 -87.5 {name=VDD dir=inout}
B 5 -2.5 127.5 2.5 132.5 {name=VSS dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=INP dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=INN dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=out}
B 5 -82.5 37.5 -77.5 42.5 {name=PBIAS dir=in}
B 5 -82.5 77.5 -77.5 82.5 {name=PHA dir=in}
T {VDD} -12 -66 0 0 0.2 0.2 {}
T {VSS} -12 90 0 0 0.2 0.2 {}
T {INP} -55 -46 0 0 0.2 0.2 {}
T {INN} -55 -6 0 0 0.2 0.2 {}
T {OUT} 55 -6 0 1 0.2 0.2 {}
T {PBIAS} -55 34 0 0 0.2 0.2 {}
T {PHA} -55 74 0 0 0.2 0.2 {}
T {@symname} 8 -94 0 0 0.25 0.25 {}
T {@name} 8 114 0 0 0.25 0.25 {}
