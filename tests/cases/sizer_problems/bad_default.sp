* Toy drain current with a default length outside the model bins
.param wn=2 lg=25
xm1 d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={wn} l={lg}
vd d 0 {vdd}
vg g 0 1.5
.control
op
let idd_ua = -i(vd)*1e6
print idd_ua
.endc
.end
