v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PMOS gate bias from IBIAS} -400 -400 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {devices/iopin.sym} -400 -270 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {devices/ipin.sym} -400 -240 0 0 {name=p3 lab=IBIAS sim_pinnumber=3}
C {devices/opin.sym} -400 -210 0 0 {name=p4 lab=PBIAS sim_pinnumber=4}
C {current_mirror_n.sym} 0 0 0 0 {name=xmirror W=2 L=4.5 fingers=2 ratio=1 dummies=1}
N -80 -20 -120 -20 {lab=IBIAS}
C {devices/lab_pin.sym} -120 -20 0 0 {name=l1 lab=IBIAS}
N 80 -20 120 -20 {lab=PBIAS}
C {devices/lab_pin.sym} 120 -20 0 1 {name=l2 lab=PBIAS}
N -80 20 -120 20 {lab=VSS}
C {devices/lab_pin.sym} -120 20 0 0 {name=l3 lab=VSS}
N 80 20 120 20 {lab=VSS}
C {devices/lab_pin.sym} 120 20 0 1 {name=l4 lab=VSS}
C {mos_p.sym} 400 0 0 0 {name=xdiode W=2.29 L=5.45 fingers=1}
N 480 -40 520 -40 {lab=PBIAS}
C {devices/lab_pin.sym} 520 -40 0 1 {name=l5 lab=PBIAS}
N 320 -40 280 -40 {lab=PBIAS}
C {devices/lab_pin.sym} 280 -40 0 0 {name=l6 lab=PBIAS}
N 480 0 520 0 {lab=VDD}
C {devices/lab_pin.sym} 520 0 0 1 {name=l7 lab=VDD}
N 480 40 520 40 {lab=VDD}
C {devices/lab_pin.sym} 520 40 0 1 {name=l8 lab=VDD}
C {guard_ring_p.sym} 800 0 0 0 {name=xsubstrate_ring}
N 720 0 680 0 {lab=VSS}
C {devices/lab_pin.sym} 680 0 0 0 {name=l9 lab=VSS}
C {guard_ring_n.sym} 1200 0 0 0 {name=xwell_ring}
N 1120 0 1080 0 {lab=VDD}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l10 lab=VDD}
