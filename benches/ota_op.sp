Operating point of the OTA as a follower at VREF, miller_ota

* supply, bias and reference
Vvdd vdd 0 {vdd}
Ibias vdd ibias 1u
Vref ref 0 1.0

xbias vdd 0 ibias pbias bias
xdut vdd 0 ref out out pbias 0 miller_ota
Cload out 0 1p

.control
op

* second-stage gate against VREF
let gate_bias_mv = (v(xdut.first) - 1.0) * 1000
print gate_bias_mv

* OTA, bias cell and IBIAS, all from VDD
let current_ua = -i(vvdd) * 1e6
print current_ua
.endc
