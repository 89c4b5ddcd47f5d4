v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MIM array, two groups of 8 units of 5 x 5 um} -400 -400 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=VSS sim_pinnumber=1}
C {devices/iopin.sym} -400 -270 0 0 {name=p2 lab=A sim_pinnumber=2}
C {devices/iopin.sym} -400 -240 0 0 {name=p3 lab=B sim_pinnumber=3}
C {devices/iopin.sym} -400 -210 0 0 {name=p4 lab=BOT sim_pinnumber=4}
C {mim_array.sym} 0 0 0 0 {name=x1 W=5 L=5 rows=4}
N -80 -20 -120 -20 {lab=A}
C {devices/lab_pin.sym} -120 -20 0 0 {name=l1 lab=A}
N -80 20 -120 20 {lab=B}
C {devices/lab_pin.sym} -120 20 0 0 {name=l2 lab=B}
N 80 -20 120 -20 {lab=BOT}
C {devices/lab_pin.sym} 120 -20 0 1 {name=l3 lab=BOT}
C {guard_ring_p.sym} 400 0 0 0 {name=x3}
N 320 0 280 0 {lab=VSS}
C {devices/lab_pin.sym} 280 0 0 0 {name=l4 lab=VSS}
