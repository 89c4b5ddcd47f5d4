v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PMOS differential pair, 4 fingers of 4 x 4 um per side} -400 -400 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {devices/iopin.sym} -400 -270 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {devices/ipin.sym} -400 -240 0 0 {name=p3 lab=INA sim_pinnumber=3}
C {devices/ipin.sym} -400 -210 0 0 {name=p4 lab=INB sim_pinnumber=4}
C {devices/iopin.sym} -400 -180 0 0 {name=p5 lab=OUTA sim_pinnumber=5}
C {devices/iopin.sym} -400 -150 0 0 {name=p6 lab=OUTB sim_pinnumber=6}
C {devices/iopin.sym} -400 -120 0 0 {name=p7 lab=TAIL sim_pinnumber=7}
C {differential_pair_p.sym} 0 0 0 0 {name=x1 W=4 L=4 fingers=4 dummies=1}
N 80 -40 120 -40 {lab=OUTA}
C {devices/lab_pin.sym} 120 -40 0 1 {name=l1 lab=OUTA}
N 80 0 120 0 {lab=OUTB}
C {devices/lab_pin.sym} 120 0 0 1 {name=l2 lab=OUTB}
N -80 -40 -120 -40 {lab=INA}
C {devices/lab_pin.sym} -120 -40 0 0 {name=l3 lab=INA}
N -80 0 -120 0 {lab=INB}
C {devices/lab_pin.sym} -120 0 0 0 {name=l4 lab=INB}
N -80 40 -120 40 {lab=TAIL}
C {devices/lab_pin.sym} -120 40 0 0 {name=l5 lab=TAIL}
N 80 40 120 40 {lab=VDD}
C {devices/lab_pin.sym} 120 40 0 1 {name=l6 lab=VDD}
C {guard_ring_p.sym} 400 0 0 0 {name=x3}
N 320 0 280 0 {lab=VSS}
C {devices/lab_pin.sym} 280 0 0 0 {name=l7 lab=VSS}
C {guard_ring_n.sym} 800 0 0 0 {name=x4}
N 720 0 680 0 {lab=VDD}
C {devices/lab_pin.sym} 680 0 0 0 {name=l8 lab=VDD}
