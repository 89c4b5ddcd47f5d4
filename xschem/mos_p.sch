v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {thick-oxide PMOS, one finger per device} -400 -400 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=D sim_pinnumber=1}
C {devices/ipin.sym} -400 -270 0 0 {name=p2 lab=G sim_pinnumber=2}
C {devices/iopin.sym} -400 -240 0 0 {name=p3 lab=S sim_pinnumber=3}
C {devices/iopin.sym} -400 -210 0 0 {name=p4 lab=B sim_pinnumber=4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=M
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
model=pfet_g5v0d10v5
spiceprefix=X}
N 20 30 60 30 {lab=D}
C {devices/lab_pin.sym} 60 30 0 1 {name=l1 lab=D}
N -20 0 -60 0 {lab=G}
C {devices/lab_pin.sym} -60 0 0 0 {name=l2 lab=G}
N 20 -30 60 -30 {lab=S}
C {devices/lab_pin.sym} 60 -30 0 1 {name=l3 lab=S}
N 20 0 60 0 {lab=B}
C {devices/lab_pin.sym} 60 0 0 1 {name=l4 lab=B}
