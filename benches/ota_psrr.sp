Supply rejection of the OTA as a follower, miller_ota

* supply with ripple, bias and reference
Vvdd vdd 0 dc {vdd} ac 1
Ibias vdd ibias 1u
Vref ref 0 1.0

xbias vdd 0 ibias pbias bias
xdut vdd 0 ref out out pbias 0 miller_ota
Cload out 0 1p

.control
op
let follower_error_mv = (v(out) - 1.0) * 1000
print follower_error_mv
ac lin 1 10k 10k

* Print no PSRR from a follower whose output is not at VREF, because a railed OTA
* passes the supply's ripple through its load and still reads about 50 dB
let psrr_db = -vdb(out)
if abs(op1.follower_error_mv) lt 50
  print psrr_db
end
.endc
