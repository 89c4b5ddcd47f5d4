Operating point of the OTA as a follower at VREF, miller_ota

* supply, bias and reference; Vota measures the OTA's own current
Vvdd vdd 0 {vdd}
Vota vdd vddo 0
Ibias vdd ibias 1u
Vref ref 0 1.0

xbias vdd 0 ibias pbias bias
xdut vddo 0 ref out out pbias 0 miller_ota
Cload out 0 1p

.control
op

* second-stage gate against VREF
let gate_bias_mv = (v(xdut.first) - 1.0) * 1000
print gate_bias_mv

* OTA alone, its tail and second stage
let current_ua = i(vota) * 1e6
print current_ua

* bias cell with IBIAS, its own line of the supply budget
let bias_current_ua = (-i(vvdd) - i(vota)) * 1e6
print bias_current_ua
.endc
