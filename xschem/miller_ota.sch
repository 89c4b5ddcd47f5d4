v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two-stage Miller OTA with the equalizing switch S3} -400 -400 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {devices/iopin.sym} -400 -270 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {devices/ipin.sym} -400 -240 0 0 {name=p3 lab=INP sim_pinnumber=3}
C {devices/ipin.sym} -400 -210 0 0 {name=p4 lab=INN sim_pinnumber=4}
C {devices/opin.sym} -400 -180 0 0 {name=p5 lab=OUT sim_pinnumber=5}
C {devices/ipin.sym} -400 -150 0 0 {name=p6 lab=PBIAS sim_pinnumber=6}
C {devices/ipin.sym} -400 -120 0 0 {name=p7 lab=PHA sim_pinnumber=7}
C {mos_p.sym} 0 0 0 0 {name=xtail W=2.78 L=5.45 fingers=4}
N -80 -40 -120 -40 {lab=PBIAS}
C {devices/lab_pin.sym} -120 -40 0 0 {name=l1 lab=PBIAS}
N 80 -40 120 -40 {lab=TAIL}
C {devices/lab_pin.sym} 120 -40 0 1 {name=l2 lab=TAIL}
N 80 0 120 0 {lab=VDD}
C {devices/lab_pin.sym} 120 0 0 1 {name=l3 lab=VDD}
N 80 40 120 40 {lab=VDD}
C {devices/lab_pin.sym} 120 40 0 1 {name=l4 lab=VDD}
C {differential_pair_p.sym} 0 300 0 0 {name=xpair W=19.63 L=4.57 fingers=2 dummies=1}
N -80 260 -120 260 {lab=INN}
C {devices/lab_pin.sym} -120 260 0 0 {name=l5 lab=INN}
N -80 300 -120 300 {lab=INP}
C {devices/lab_pin.sym} -120 300 0 0 {name=l6 lab=INP}
N -80 340 -120 340 {lab=TAIL}
C {devices/lab_pin.sym} -120 340 0 0 {name=l7 lab=TAIL}
N 80 260 120 260 {lab=MIR}
C {devices/lab_pin.sym} 120 260 0 1 {name=l8 lab=MIR}
N 80 300 120 300 {lab=FIRST}
C {devices/lab_pin.sym} 120 300 0 1 {name=l9 lab=FIRST}
N 80 340 120 340 {lab=TAIL}
C {devices/lab_pin.sym} 120 340 0 1 {name=l10 lab=TAIL}
C {current_mirror_n.sym} 0 600 0 0 {name=xmirror W=5.72 L=7.78 fingers=2 ratio=1 dummies=1}
N -80 580 -120 580 {lab=MIR}
C {devices/lab_pin.sym} -120 580 0 0 {name=l11 lab=MIR}
N 80 580 120 580 {lab=FIRST}
C {devices/lab_pin.sym} 120 580 0 1 {name=l12 lab=FIRST}
N -80 620 -120 620 {lab=VSS}
C {devices/lab_pin.sym} -120 620 0 0 {name=l13 lab=VSS}
N 80 620 120 620 {lab=VSS}
C {devices/lab_pin.sym} 120 620 0 1 {name=l14 lab=VSS}
C {mos_p.sym} 500 0 0 0 {name=xload W=1.81 L=5.45 fingers=8}
N 420 -40 380 -40 {lab=PBIAS}
C {devices/lab_pin.sym} 380 -40 0 0 {name=l15 lab=PBIAS}
N 580 -40 620 -40 {lab=OUT}
C {devices/lab_pin.sym} 620 -40 0 1 {name=l16 lab=OUT}
N 580 0 620 0 {lab=VDD}
C {devices/lab_pin.sym} 620 0 0 1 {name=l17 lab=VDD}
N 580 40 620 40 {lab=VDD}
C {devices/lab_pin.sym} 620 40 0 1 {name=l18 lab=VDD}
C {mos_n.sym} 500 300 0 0 {name=xnulling W=1.5 L=8.79 fingers=1}
N 420 260 380 260 {lab=VDD}
C {devices/lab_pin.sym} 380 260 0 0 {name=l19 lab=VDD}
N 580 260 620 260 {lab=FIRST}
C {devices/lab_pin.sym} 620 260 0 1 {name=l20 lab=FIRST}
N 580 300 620 300 {lab=ZERO}
C {devices/lab_pin.sym} 620 300 0 1 {name=l21 lab=ZERO}
N 580 340 620 340 {lab=VSS}
C {devices/lab_pin.sym} 620 340 0 1 {name=l22 lab=VSS}
C {mos_n.sym} 500 600 0 0 {name=xdriver W=0.63 L=1.05 fingers=4}
N 420 560 380 560 {lab=FIRST}
C {devices/lab_pin.sym} 380 560 0 0 {name=l23 lab=FIRST}
N 580 560 620 560 {lab=OUT}
C {devices/lab_pin.sym} 620 560 0 1 {name=l24 lab=OUT}
N 580 600 620 600 {lab=VSS}
C {devices/lab_pin.sym} 620 600 0 1 {name=l25 lab=VSS}
N 580 640 620 640 {lab=VSS}
C {devices/lab_pin.sym} 620 640 0 1 {name=l26 lab=VSS}
C {mim_array.sym} 1000 300 0 0 {name=xmiller W=7.85 L=7.85 rows=1}
N 920 280 880 280 {lab=ZERO}
C {devices/lab_pin.sym} 880 280 0 0 {name=l27 lab=ZERO}
N 920 320 880 320 {lab=ZERO}
C {devices/lab_pin.sym} 880 320 0 0 {name=l28 lab=ZERO}
N 1080 280 1120 280 {lab=OUT}
C {devices/lab_pin.sym} 1120 280 0 1 {name=l29 lab=OUT}
C {mos_n.sym} 1000 600 0 0 {name=xs3 W=2 L=0.5 fingers=1}
N 920 560 880 560 {lab=PHA}
C {devices/lab_pin.sym} 880 560 0 0 {name=l30 lab=PHA}
N 1080 560 1120 560 {lab=ZERO}
C {devices/lab_pin.sym} 1120 560 0 1 {name=l31 lab=ZERO}
N 1080 600 1120 600 {lab=OUT}
C {devices/lab_pin.sym} 1120 600 0 1 {name=l32 lab=OUT}
N 1080 640 1120 640 {lab=VSS}
C {devices/lab_pin.sym} 1120 640 0 1 {name=l33 lab=VSS}
C {guard_ring_p.sym} 1500 0 0 0 {name=xsubstrate_ring}
N 1420 0 1380 0 {lab=VSS}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l34 lab=VSS}
C {guard_ring_n.sym} 1500 300 0 0 {name=xwell_ring}
N 1420 300 1380 300 {lab=VDD}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l35 lab=VDD}
C {guard_ring_n.sym} 1500 600 0 0 {name=xpair_ring}
N 1420 600 1380 600 {lab=TAIL}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l36 lab=TAIL}
