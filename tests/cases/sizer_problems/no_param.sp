* Problem file checks: no .param for cc
.param ib=1 vb=1.2 wn=2 lg=1 rz=2
ib vdd g {ib*1e-6}
vs vdd 0 {vdd}
vg bias 0 {vb}
xm1 g g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={wn} l={lg}
xr out g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l={rz}
xc out 0 sky130_fd_pr__cap_mim_m3_1 w={cc} l={cc}
.control
op
let gain_db = 20*log10(abs(v(g)))
let idd_ua = -i(vs)*1e6
print gain_db
print idd_ua
.endc
.end
