v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {1:2 NMOS mirror and PMOS pair without dummies, 1:2 NMOS mirror with one dummy at each end} -400 -460 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=NIN sim_pinnumber=3}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=NOUT sim_pinnumber=4}
C {devices/iopin.sym} -400 -280 0 0 {name=p5 lab=MIN sim_pinnumber=5}
C {devices/iopin.sym} -400 -250 0 0 {name=p6 lab=MOUT sim_pinnumber=6}
C {devices/ipin.sym} -400 -220 0 0 {name=p7 lab=GA sim_pinnumber=7}
C {devices/ipin.sym} -400 -190 0 0 {name=p8 lab=GB sim_pinnumber=8}
C {devices/iopin.sym} -400 -160 0 0 {name=p9 lab=DA sim_pinnumber=9}
C {devices/iopin.sym} -400 -130 0 0 {name=p10 lab=DB sim_pinnumber=10}
C {devices/iopin.sym} -400 -100 0 0 {name=p11 lab=TAIL sim_pinnumber=11}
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
C {current_mirror_n.sym} 400 0 0 0 {name=x2 W=2 L=2 fingers=2 ratio=2 dummies=1}
N 320 -20 280 -20 {lab=MIN}
C {devices/lab_pin.sym} 280 -20 0 0 {name=l5 lab=MIN}
N 480 -20 520 -20 {lab=MOUT}
C {devices/lab_pin.sym} 520 -20 0 1 {name=l6 lab=MOUT}
N 320 20 280 20 {lab=VSS}
C {devices/lab_pin.sym} 280 20 0 0 {name=l7 lab=VSS}
N 480 20 520 20 {lab=VSS}
C {devices/lab_pin.sym} 520 20 0 1 {name=l8 lab=VSS}
C {differential_pair_p.sym} 800 0 0 0 {name=x3 W=4 L=4 fingers=4 dummies=0
schematic=differential_pair_p_no_dummies.sch}
N 880 -40 920 -40 {lab=DA}
C {devices/lab_pin.sym} 920 -40 0 1 {name=l9 lab=DA}
N 880 0 920 0 {lab=DB}
C {devices/lab_pin.sym} 920 0 0 1 {name=l10 lab=DB}
N 720 -40 680 -40 {lab=GA}
C {devices/lab_pin.sym} 680 -40 0 0 {name=l11 lab=GA}
N 720 0 680 0 {lab=GB}
C {devices/lab_pin.sym} 680 0 0 0 {name=l12 lab=GB}
N 720 40 680 40 {lab=TAIL}
C {devices/lab_pin.sym} 680 40 0 0 {name=l13 lab=TAIL}
N 880 40 920 40 {lab=VDD}
C {devices/lab_pin.sym} 920 40 0 1 {name=l14 lab=VDD}
