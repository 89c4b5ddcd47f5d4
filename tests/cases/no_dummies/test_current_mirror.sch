v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {1:2 NMOS and PMOS current mirrors without dummies} -400 -400 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {devices/iopin.sym} -400 -270 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {devices/iopin.sym} -400 -240 0 0 {name=p3 lab=NIN sim_pinnumber=3}
C {devices/iopin.sym} -400 -210 0 0 {name=p4 lab=NOUT sim_pinnumber=4}
C {devices/iopin.sym} -400 -180 0 0 {name=p5 lab=PIN sim_pinnumber=5}
C {devices/iopin.sym} -400 -150 0 0 {name=p6 lab=POUT sim_pinnumber=6}
C {current_mirror_n.sym} 0 0 0 0 {name=x1 W=2 L=2 fingers=2 ratio=2 dummies=0
schematic=current_mirror_n_no_dummies.sch}
N -80 -20 -120 -20 {lab=NIN}
C {devices/lab_pin.sym} -120 -20 0 0 {name=l1 lab=NIN}
N 80 -20 120 -20 {lab=NOUT}
C {devices/lab_pin.sym} 120 -20 0 1 {name=l2 lab=NOUT}
N -80 20 -120 20 {lab=VSS}
C {devices/lab_pin.sym} -120 20 0 0 {name=l3 lab=VSS}
N 80 20 120 20 {lab=VSS}
C {devices/lab_pin.sym} 120 20 0 1 {name=l4 lab=VSS}
C {current_mirror_p.sym} 400 0 0 0 {name=x2 W=2 L=6 fingers=2 ratio=2 dummies=0
schematic=current_mirror_p_no_dummies.sch}
N 320 -20 280 -20 {lab=PIN}
C {devices/lab_pin.sym} 280 -20 0 0 {name=l5 lab=PIN}
N 480 -20 520 -20 {lab=POUT}
C {devices/lab_pin.sym} 520 -20 0 1 {name=l6 lab=POUT}
N 320 20 280 20 {lab=VDD}
C {devices/lab_pin.sym} 280 20 0 0 {name=l7 lab=VDD}
N 480 20 520 20 {lab=VDD}
C {devices/lab_pin.sym} 520 20 0 1 {name=l8 lab=VDD}
C {guard_ring_p.sym} 800 0 0 0 {name=x3}
N 720 0 680 0 {lab=VSS}
C {devices/lab_pin.sym} 680 0 0 0 {name=l9 lab=VSS}
C {guard_ring_n.sym} 1200 0 0 0 {name=x4}
N 1120 0 1080 0 {lab=VDD}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l10 lab=VDD}
