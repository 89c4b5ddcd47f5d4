v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {NMOS mirror 1:ratio with end dummies} -400 -400 0 0 0.4 0.4 {}
T {With dummies=0, give the instance schematic=current_mirror_n_no_dummies.sch} -400 -360 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=IN sim_pinnumber=1}
C {devices/iopin.sym} -400 -270 0 0 {name=p2 lab=OUT sim_pinnumber=2}
C {devices/iopin.sym} -400 -240 0 0 {name=p3 lab=S sim_pinnumber=3}
C {devices/iopin.sym} -400 -210 0 0 {name=p4 lab=B sim_pinnumber=4}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=REF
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
N 20 -30 60 -30 {lab=IN}
C {devices/lab_pin.sym} 60 -30 0 1 {name=l1 lab=IN}
N -20 0 -60 0 {lab=IN}
C {devices/lab_pin.sym} -60 0 0 0 {name=l2 lab=IN}
N 20 30 60 30 {lab=S}
C {devices/lab_pin.sym} 60 30 0 1 {name=l3 lab=S}
N 20 0 60 0 {lab=B}
C {devices/lab_pin.sym} 60 0 0 1 {name=l4 lab=B}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 240 0 0 0 {name=OUT
W=\{W\}
L=\{L\}
nf=1
mult=\{fingers*ratio\}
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
N 260 -30 300 -30 {lab=OUT}
C {devices/lab_pin.sym} 300 -30 0 1 {name=l5 lab=OUT}
N 220 0 180 0 {lab=IN}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=IN}
N 260 30 300 30 {lab=S}
C {devices/lab_pin.sym} 300 30 0 1 {name=l7 lab=S}
N 260 0 300 0 {lab=B}
C {devices/lab_pin.sym} 300 0 0 1 {name=l8 lab=B}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 480 0 0 0 {name=DUM
W=\{W\}
L=\{L\}
nf=1
mult=\{2*dummies\}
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
N 500 -30 540 -30 {lab=B}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l9 lab=B}
N 460 0 420 0 {lab=B}
C {devices/lab_pin.sym} 420 0 0 0 {name=l10 lab=B}
N 500 30 540 30 {lab=B}
C {devices/lab_pin.sym} 540 30 0 1 {name=l11 lab=B}
N 500 0 540 0 {lab=B}
C {devices/lab_pin.sym} 540 0 0 1 {name=l12 lab=B}
