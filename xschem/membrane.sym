v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 -60 50 60 50 {}
L 4 -60 -50 -60 50 {}
L 4 60 -50 60 50 {}
L 4 60 0 80 0 {}
L 4 -60 0 -80 0 {}
L 4 0 50 0 70 {}
B 5 77.5 -2.5 82.5 2.5 {name=VMEM dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=VSUM dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
T {VMEM} 55 -6 0 1 0.2 0.2 {}
T {VSUM} -55 -6 0 0 0.2 0.2 {}
T {VSS} -12 30 0 0 0.2 0.2 {}
T {@symname} -60 -74 0 0 0.25 0.25 {}
T {@name} 8 54 0 0 0.25 0.25 {}
