v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Membrane capacitor} -400 -400 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=VMEM sim_pinnumber=1}
C {devices/iopin.sym} -400 -270 0 0 {name=p2 lab=VSUM sim_pinnumber=2}
C {devices/iopin.sym} -400 -240 0 0 {name=p3 lab=VSS sim_pinnumber=3}
C {mim_array.sym} 0 0 0 0 {name=xmembrane W=7.75 L=7.75 rows=2}
N -80 -20 -120 -20 {lab=VSUM}
C {devices/lab_pin.sym} -120 -20 0 0 {name=l1 lab=VSUM}
N -80 20 -120 20 {lab=VSUM}
C {devices/lab_pin.sym} -120 20 0 0 {name=l2 lab=VSUM}
N 80 -20 120 -20 {lab=VMEM}
C {devices/lab_pin.sym} 120 -20 0 1 {name=l3 lab=VMEM}
C {guard_ring_p.sym} 400 0 0 0 {name=xsubstrate_ring}
N 320 0 280 0 {lab=VSS}
C {devices/lab_pin.sym} 280 0 0 0 {name=l4 lab=VSS}
