v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {NMOS pair, common centroid ABBA, without dummies} -400 -400 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=DA sim_pinnumber=1}
C {devices/iopin.sym} -400 -270 0 0 {name=p2 lab=DB sim_pinnumber=2}
C {devices/ipin.sym} -400 -240 0 0 {name=p3 lab=GA sim_pinnumber=3}
C {devices/ipin.sym} -400 -210 0 0 {name=p4 lab=GB sim_pinnumber=4}
C {devices/iopin.sym} -400 -180 0 0 {name=p5 lab=S sim_pinnumber=5}
C {devices/iopin.sym} -400 -150 0 0 {name=p6 lab=B sim_pinnumber=6}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=A
W=\{W\}
L=\{L\}
nf=1
mult=\{fingers\}
ad="'W*0.29'"
as="'W*0.29'"
pd="'2*(W+0.29)'"
ps="'2*(W+0.29)'"
nrd="'0.14/W'"
nrs="'0.14/W'"
sa=0
sb=0
sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
N 20 -30 60 -30 {lab=DA}
C {devices/lab_pin.sym} 60 -30 0 1 {name=l1 lab=DA}
N -20 0 -60 0 {lab=GA}
C {devices/lab_pin.sym} -60 0 0 0 {name=l2 lab=GA}
N 20 30 60 30 {lab=S}
C {devices/lab_pin.sym} 60 30 0 1 {name=l3 lab=S}
N 20 0 60 0 {lab=B}
C {devices/lab_pin.sym} 60 0 0 1 {name=l4 lab=B}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 240 0 0 0 {name=B
W=\{W\}
L=\{L\}
nf=1
mult=\{fingers\}
ad="'W*0.29'"
as="'W*0.29'"
pd="'2*(W+0.29)'"
ps="'2*(W+0.29)'"
nrd="'0.14/W'"
nrs="'0.14/W'"
sa=0
sb=0
sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
N 260 -30 300 -30 {lab=DB}
C {devices/lab_pin.sym} 300 -30 0 1 {name=l5 lab=DB}
N 220 0 180 0 {lab=GB}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=GB}
N 260 30 300 30 {lab=S}
C {devices/lab_pin.sym} 300 30 0 1 {name=l7 lab=S}
N 260 0 300 0 {lab=B}
C {devices/lab_pin.sym} 300 0 0 1 {name=l8 lab=B}
