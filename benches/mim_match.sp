Capacitance and match of the MIM groups, test_mim_array

* bottom plate driven, groups held at AC ground
Vbot bot 0 dc {vdd / 2} ac 1
Va a 0 dc {vdd / 2}
Vb b 0 dc {vdd / 2}

xdut 0 a b bot test_mim_array

.control
* The model is a lone capacitor, so Im(I)/(2 pi f V) is exact at any frequency.
ac lin 1 1meg 1meg
let cap_a_ff = imag(i(va)) / (2 * pi * 1e6) * 1e15
let cap_b_ff = imag(i(vb)) / (2 * pi * 1e6) * 1e15
let mismatch_pct = 100 * (cap_a_ff - cap_b_ff) / ((cap_a_ff + cap_b_ff) / 2)
print cap_a_ff
print cap_b_ff
print mismatch_pct
.endc
