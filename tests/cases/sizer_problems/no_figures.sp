* Toy problem whose figure never has a finite value
.param wn=2 lg=1
xm1 d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={wn} l={lg}
vd d 0 {vdd}
vg g 0 1.5
.control
op
let idd_ua = ln(0 * i(vd))
print idd_ua
.endc
.end
