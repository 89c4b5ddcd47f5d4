v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {NMOS mirror with dummies=0 and no alternate schematic, which netlisting must refuse} -400 -400 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=VSS sim_pinnumber=1}
C {devices/iopin.sym} -400 -270 0 0 {name=p2 lab=NIN sim_pinnumber=2}
C {devices/iopin.sym} -400 -240 0 0 {name=p3 lab=NOUT sim_pinnumber=3}
C {current_mirror_n.sym} 0 0 0 0 {name=x1 W=2 L=2 fingers=2 ratio=2 dummies=0}
N -80 -20 -120 -20 {lab=NIN}
C {devices/lab_pin.sym} -120 -20 0 0 {name=l1 lab=NIN}
N 80 -20 120 -20 {lab=NOUT}
C {devices/lab_pin.sym} 120 -20 0 1 {name=l2 lab=NOUT}
N -80 20 -120 20 {lab=VSS}
C {devices/lab_pin.sym} -120 20 0 0 {name=l3 lab=VSS}
N 80 20 120 20 {lab=VSS}
C {devices/lab_pin.sym} 120 20 0 1 {name=l4 lab=VSS}
