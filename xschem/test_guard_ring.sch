v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {NMOS and PMOS inside their guard rings} -400 -400 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {devices/iopin.sym} -400 -270 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {devices/ipin.sym} -400 -240 0 0 {name=p3 lab=NG sim_pinnumber=3}
C {devices/iopin.sym} -400 -210 0 0 {name=p4 lab=ND sim_pinnumber=4}
C {devices/iopin.sym} -400 -180 0 0 {name=p5 lab=NS sim_pinnumber=5}
C {devices/ipin.sym} -400 -150 0 0 {name=p6 lab=PG sim_pinnumber=6}
C {devices/iopin.sym} -400 -120 0 0 {name=p7 lab=PD sim_pinnumber=7}
C {devices/iopin.sym} -400 -90 0 0 {name=p8 lab=PS sim_pinnumber=8}
C {mos_n.sym} 0 0 0 0 {name=x1 W=2 L=0.5 fingers=1}
N 80 -40 120 -40 {lab=ND}
C {devices/lab_pin.sym} 120 -40 0 1 {name=l1 lab=ND}
N -80 -40 -120 -40 {lab=NG}
C {devices/lab_pin.sym} -120 -40 0 0 {name=l2 lab=NG}
N 80 0 120 0 {lab=NS}
C {devices/lab_pin.sym} 120 0 0 1 {name=l3 lab=NS}
N 80 40 120 40 {lab=VSS}
C {devices/lab_pin.sym} 120 40 0 1 {name=l4 lab=VSS}
C {mos_p.sym} 400 0 0 0 {name=x2 W=4 L=0.5 fingers=1}
N 480 -40 520 -40 {lab=PD}
C {devices/lab_pin.sym} 520 -40 0 1 {name=l5 lab=PD}
N 320 -40 280 -40 {lab=PG}
C {devices/lab_pin.sym} 280 -40 0 0 {name=l6 lab=PG}
N 480 0 520 0 {lab=PS}
C {devices/lab_pin.sym} 520 0 0 1 {name=l7 lab=PS}
N 480 40 520 40 {lab=VDD}
C {devices/lab_pin.sym} 520 40 0 1 {name=l8 lab=VDD}
C {guard_ring_p.sym} 800 0 0 0 {name=x3}
N 720 0 680 0 {lab=VSS}
C {devices/lab_pin.sym} 680 0 0 0 {name=l9 lab=VSS}
C {guard_ring_n.sym} 1200 0 0 0 {name=x4}
N 1120 0 1080 0 {lab=VDD}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l10 lab=VDD}
