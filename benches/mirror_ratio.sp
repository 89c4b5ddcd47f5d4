Ratio of the 1:2 current mirrors, test_current_mirror

.option reltol=1e-6

* supply and reference currents
Vvdd vdd 0 {vdd}
Inref vdd nin 1u
Ipref pin 0 1u

xdut vdd 0 nin nout pin pout test_current_mirror

* Hold each output at its diode's voltage while select is 0, and at VDD/2 while it is 1.
Vselect select 0 0
Bnheld nheld 0 V = v(nin) + v(select) * ({vdd} / 2 - v(nin))
Vnout nheld nout 0
Bpheld pheld 0 V = v(pin) + v(select) * ({vdd} / 2 - v(pin))
Vpout pout pheld 0

.control
dc vselect 0 1 1

* output currents
let nout = i(vnout)
let pout = i(vpout)
let nin_v = v(nin)
let pin_v = v(vdd) - v(pin)

* output at the diode voltage
let n_ratio = nout[0] / 1e-6
let p_ratio = pout[0] / 1e-6
let n_error_pct = 100 * (n_ratio / 2 - 1)
let p_error_pct = 100 * (p_ratio / 2 - 1)
print n_ratio
print p_ratio
print n_error_pct
print p_error_pct

* output at VDD/2
let n_error_mid_pct = 100 * (nout[1] / 2e-6 - 1)
let p_error_mid_pct = 100 * (pout[1] / 2e-6 - 1)
print n_error_mid_pct
print p_error_mid_pct

* diode voltages
let n_vgs_v = nin_v[0]
let p_vsg_v = pin_v[0]
print n_vgs_v
print p_vsg_v
.endc
