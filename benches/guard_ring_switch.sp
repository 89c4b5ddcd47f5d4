Reset switch on-resistance and off leakage, test_guard_ring

* Set gmin far below the leakage, because ngspice puts gmin across every
* junction and its default of 1e-12 S would read 2 pA at 2 V.
.option reltol=1e-6 gmin=1e-15

* supplies and bias
Vvdd vdd 0 {vdd}
Vng ng 0 {vdd}
Vns ns 0 1.0
Vnd nd 0 1.01
Vpg pg 0 0
Vps ps 0 2.0
Vpd pd 0 1.99

xdut vdd 0 ng nd ns pg pd ps test_guard_ring

.control
* on-resistance at 10 mV
op
let ron_n_kohm = 0.01 / (-i(vnd)) / 1e3
let ron_p_kohm = 0.01 / i(vpd) / 1e3
print ron_n_kohm
print ron_p_kohm

* NMOS off, drain at the top of the membrane swing
alter vng dc = 0
alter vnd dc = 2.0
op
let ioff_n_pa = -i(vnd) * 1e12
print ioff_n_pa
.endc
