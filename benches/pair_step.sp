Differential charge of the PMOS pair from a common-mode step, test_differential_pair

.option reltol=1e-6 abstol=1e-15 chgtol=1e-18

* supply and tail
Vvdd vdd 0 {vdd}
Itail vdd tail 4u

* both gates step 0.5 V together, so the tail follows them
Vcm cm 0 pwl(0 1.0 100n 1.0 101n 1.5)
Vina ina cm 0
Vinb inb cm 0

* drains held at equal voltages
Vouta outa 0 0.5
Voutb outb 0 0.5

xdut vdd 0 ina inb outa outb tail test_differential_pair

.control
tran 0.1n 2u

* charge of each drain from the step, less its settled current
let ia = i(vouta)
let ib = i(voutb)
meas tran ia_start find ia at = 90n
meas tran ib_start find ib at = 90n
let qa = ia - ia_start
let qb = ib - ib_start
meas tran qa_c integ qa from = 90n to = 2u
meas tran qb_c integ qb from = 90n to = 2u
let q_a_fc = qa_c * 1e15
let q_b_fc = qb_c * 1e15
let step_charge_fc = q_a_fc - q_b_fc
print q_a_fc
print q_b_fc
print step_charge_fc

* tail swing
meas tran tail_start find v(tail) at = 90n
meas tran tail_end find v(tail) at = 2u
let tail_step_v = tail_end - tail_start
print tail_step_v
.endc
