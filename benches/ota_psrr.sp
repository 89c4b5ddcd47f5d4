Supply rejection of the OTA as a follower, miller_ota

* supply with ripple, bias and reference
Vvdd vdd 0 dc {vdd} ac 1
Ibias vdd ibias 1u
Vref ref 0 1.0

xbias vdd 0 ibias pbias bias
xdut vdd 0 ref out out pbias 0 miller_ota
Cload out 0 1p

.control
ac lin 1 10k 10k

* output ripple, inverted
let psrr_db = -vdb(out)
print psrr_db
.endc
