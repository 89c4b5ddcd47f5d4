Input offset of the OTA as a follower at VREF, miller_ota

* Tighten reltol, because the default lets the operating point stop up to
* 1 mV from the solution, which is half the offset sigma.
.option reltol=1e-6

* supply, bias and reference
Vvdd vdd 0 {vdd}
Ibias vdd ibias 1u
Vref ref 0 1.0

xbias vdd 0 ibias pbias bias
xdut vdd 0 ref out out pbias 0 miller_ota
Cload out 0 1p

.control
op

* output against VREF, which in a follower is the input offset
let offset_mv = (v(out) - 1.0) * 1000
print offset_mv
.endc
