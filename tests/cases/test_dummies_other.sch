v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {1:2 PMOS mirror and NMOS pair without dummies} -400 -400 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -340 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {devices/iopin.sym} -400 -310 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {devices/iopin.sym} -400 -280 0 0 {name=p3 lab=PIN sim_pinnumber=3}
C {devices/iopin.sym} -400 -250 0 0 {name=p4 lab=POUT sim_pinnumber=4}
C {devices/ipin.sym} -400 -220 0 0 {name=p5 lab=GA sim_pinnumber=5}
C {devices/ipin.sym} -400 -190 0 0 {name=p6 lab=GB sim_pinnumber=6}
C {devices/iopin.sym} -400 -160 0 0 {name=p7 lab=DA sim_pinnumber=7}
C {devices/iopin.sym} -400 -130 0 0 {name=p8 lab=DB sim_pinnumber=8}
C {devices/iopin.sym} -400 -100 0 0 {name=p9 lab=TAIL sim_pinnumber=9}
C {current_mirror_p.sym} 0 0 0 0 {name=x1 W=2 L=6 fingers=2 ratio=2 dummies=0
schematic=current_mirror_p_no_dummies.sch}
N -80 -20 -120 -20 {lab=PIN}
C {devices/lab_pin.sym} -120 -20 0 0 {name=l1 lab=PIN}
N 80 -20 120 -20 {lab=POUT}
C {devices/lab_pin.sym} 120 -20 0 1 {name=l2 lab=POUT}
N -80 20 -120 20 {lab=VDD}
C {devices/lab_pin.sym} -120 20 0 0 {name=l3 lab=VDD}
N 80 20 120 20 {lab=VDD}
C {devices/lab_pin.sym} 120 20 0 1 {name=l4 lab=VDD}
C {differential_pair_n.sym} 400 0 0 0 {name=x2 W=4 L=4 fingers=4 dummies=0
schematic=differential_pair_n_no_dummies.sch}
N 480 -40 520 -40 {lab=DA}
C {devices/lab_pin.sym} 520 -40 0 1 {name=l5 lab=DA}
N 480 0 520 0 {lab=DB}
C {devices/lab_pin.sym} 520 0 0 1 {name=l6 lab=DB}
N 320 -40 280 -40 {lab=GA}
C {devices/lab_pin.sym} 280 -40 0 0 {name=l7 lab=GA}
N 320 0 280 0 {lab=GB}
C {devices/lab_pin.sym} 280 0 0 0 {name=l8 lab=GB}
N 320 40 280 40 {lab=TAIL}
C {devices/lab_pin.sym} 280 40 0 0 {name=l9 lab=TAIL}
N 480 40 520 40 {lab=VSS}
C {devices/lab_pin.sym} 520 40 0 1 {name=l10 lab=VSS}
