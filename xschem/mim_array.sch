v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MIM unit array, columns A B B A, dummy ring on BOT} -400 -400 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=A sim_pinnumber=1}
C {devices/iopin.sym} -400 -270 0 0 {name=p2 lab=B sim_pinnumber=2}
C {devices/iopin.sym} -400 -240 0 0 {name=p3 lab=BOT sim_pinnumber=3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=A
W=\{W\}
L=\{L\}
MF=\{2*rows\}
model=cap_mim_m3_1
spiceprefix=X}
N 0 -30 0 -60 {lab=A}
C {devices/lab_pin.sym} 0 -60 0 0 {name=l1 lab=A}
N 0 30 0 60 {lab=BOT}
C {devices/lab_pin.sym} 0 60 0 0 {name=l2 lab=BOT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 0 0 0 {name=B
W=\{W\}
L=\{L\}
MF=\{2*rows\}
model=cap_mim_m3_1
spiceprefix=X}
N 160 -30 160 -60 {lab=B}
C {devices/lab_pin.sym} 160 -60 0 0 {name=l3 lab=B}
N 160 30 160 60 {lab=BOT}
C {devices/lab_pin.sym} 160 60 0 0 {name=l4 lab=BOT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 0 0 0 {name=DUM
W=\{W\}
L=\{L\}
MF=\{2*rows+12\}
model=cap_mim_m3_1
spiceprefix=X}
N 320 -30 320 -60 {lab=BOT}
C {devices/lab_pin.sym} 320 -60 0 0 {name=l5 lab=BOT}
N 320 30 320 60 {lab=BOT}
C {devices/lab_pin.sym} 320 60 0 0 {name=l6 lab=BOT}
