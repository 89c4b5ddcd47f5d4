Slew rate of the OTA as a follower, miller_ota

* supply and bias
Vvdd vdd 0 {vdd}
Ibias vdd ibias 1u

* 1 V step up at 20 ns and down at 420 ns
Vin in 0 pulse(1.0 2.0 20n 1n 1n 399n 1)

xbias vdd 0 ibias pbias bias
xdut vdd 0 in out out pbias 0 miller_ota
Cload out 0 1p

.option method=gear

.control
tran 0.5n 900n 0 2n

* 10 to 90% of each edge, each searched from its own step
meas tran rise_start when v(out) = 1.1 rise = 1 td = 20n
meas tran rise_end when v(out) = 1.9 rise = 1 td = 20n
meas tran fall_start when v(out) = 1.9 fall = 1 td = 420n
meas tran fall_end when v(out) = 1.1 fall = 1 td = 420n
let rise_ns = (rise_end - rise_start) * 1e9
let fall_ns = (fall_end - fall_start) * 1e9
print rise_ns
print fall_ns

* slower edge
let slower_ns = (rise_ns + fall_ns + abs(rise_ns - fall_ns)) / 2
let slew_vus = 0.8 / slower_ns * 1e3
print slew_vus
.endc
