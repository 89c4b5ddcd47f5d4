Input offset of the PMOS pair, test_differential_pair

.option reltol=1e-6

* supply, tail and inputs
Vvdd vdd 0 {vdd}
Itail vdd tail 4u
Vina ina 0 1.0
Vinb inb 0 1.0

* drains held at equal voltages
Vouta outa 0 0.5
Voutb outb 0 0.5

xdut vdd 0 ina inb outa outb tail test_differential_pair

.control
dc vina 0.95 1.05 0.1m

* balance point
let split = i(vouta) - i(voutb)
meas dc balance when split = 0
let offset_mv = (balance - 1.0) * 1000
print offset_mv

* slope of the current difference at balance
let below_v = balance - 1m
let above_v = balance + 1m
meas dc split_below find split at = $&below_v
meas dc split_above find split at = $&above_v
let gm_ua_per_v = (split_above - split_below) / 2m * 1e6
print gm_ua_per_v

* source-gate voltage at balance
meas dc tail_v find v(tail) at = $&balance
let vsg_v = tail_v - 1.0
print vsg_v
.endc
