Neuron OTA operating point against its hand calculations, LC servo and 1 pF load

Vdd vdd 0 {vdd}
Vref ref 0 1.0

* open loop, input driven
Ibias vdd ibias 1u
xbias vdd 0 ibias pbias bias
Vin inp 0 dc 1.0 ac 1
Lservo out inn 1G
Cservo inn ref 1
Cload out 0 1p
xdut vdd 0 inp inn out pbias 0 miller_ota

* open loop, current driven into the output
Ibias2 vdd ibias2 1u
xbias2 vdd 0 ibias2 pbias2 bias
Lservo2 out2 inn2 1G
Cservo2 inn2 ref 1
Cload2 out2 0 1p
Iout 0 out2 dc 0 ac 1
xdut2 vdd 0 ref inn2 out2 pbias2 0 miller_ota

* follower stepped from 1.0 V to 2.0 V and back, 1 pF load
Ibias3 vdd ibias3 1u
xbias3 vdd 0 ibias3 pbias3 bias
Vstep step 0 pulse(1.0 2.0 20n 1n 1n 399n 1)
Cload3 out3 0 1p
xdut3 vdd 0 step out3 out3 pbias3 0 miller_ota

.option method=gear

.control
op

* small-signal parameters in the hand formulas, each summed over its device's fingers
let gm1 = @m.xdut.xpair.xb.msky130_fd_pr__pfet_g5v0d10v5[gm]
let gds2 = @m.xdut.xpair.xb.msky130_fd_pr__pfet_g5v0d10v5[gds]
let gds4 = @m.xdut.xmirror.xout.msky130_fd_pr__nfet_g5v0d10v5[gds]
let gm6 = @m.xdut.xdriver.xm.msky130_fd_pr__nfet_g5v0d10v5[gm]
let gds6 = @m.xdut.xdriver.xm.msky130_fd_pr__nfet_g5v0d10v5[gds]
let gds7 = @m.xdut.xload.xm.msky130_fd_pr__pfet_g5v0d10v5[gds]
let itail = abs(@m.xdut.xtail.xm.msky130_fd_pr__pfet_g5v0d10v5[id])
let iload = abs(@m.xdut.xload.xm.msky130_fd_pr__pfet_g5v0d10v5[id])
print gm1 gds2 gds4 gm6 gds6 gds7 itail iload

* Miller capacitor, its two halves each holding two units, and the hand figures
let cc = @c.xdut.xmiller.xa.c1[capacitance] + @c.xdut.xmiller.xb.c1[capacitance]
let cc_pf = cc * 1e12
print cc_pf
let gain_hand_db = 20 * log10(gm1 / (gds2 + gds4) * gm6 / (gds6 + gds7))
print gain_hand_db
let ubw_hand_mhz = gm1 / (2 * pi * cc) / 1e6
print ubw_hand_mhz
let slew_tail_hand_vus = itail / cc / 1e6
print slew_tail_hand_vus
let slew_load_hand_vus = iload / (1p + cc) / 1e6
print slew_load_hand_vus
* second pole from the capacitance at FIRST (driver gate, pair and mirror drains) and the 1 pF load,
* and the unity-gain frequency that the dominant pole and this pole give together
let first_c = @m.xdut.xdriver.xm.msky130_fd_pr__nfet_g5v0d10v5[cgg] + @m.xdut.xpair.xb.msky130_fd_pr__pfet_g5v0d10v5[cdd] + @m.xdut.xmirror.xout.msky130_fd_pr__nfet_g5v0d10v5[cdd]
let first_pf = first_c * 1e12
print first_pf
let pole2 = gm6 * cc / (first_c * 1p + cc * (first_c + 1p))
let pole2_hand_mhz = pole2 / (2 * pi) / 1e6
print pole2_hand_mhz
let ubw_two_pole = sqrt(pole2^2 / 2 * (sqrt(1 + 4 * (gm1 / cc)^2 / pole2^2) - 1))
let ubw_two_pole_hand_mhz = ubw_two_pole / (2 * pi) / 1e6
print ubw_two_pole_hand_mhz

ac dec 50 1 1g

* simulated gain at 1 Hz and unity-gain frequency
let gain = vdb(out)
let gain_db = gain[0]
print gain_db
meas ac ubw when vdb(out)=0 fall=1
let ubw_mhz = ubw / 1e6
print ubw_mhz

* output admittance at the unity-gain frequency, whose ratio of conductance to capacitance is the second pole
let conductance_all = real(1 / v(out2))
let susceptance_all = imag(1 / v(out2))
meas ac conductance find conductance_all at=ubw
meas ac susceptance find susceptance_all at=ubw
let pole2_mhz = conductance / (susceptance / (2 * pi * ubw)) / (2 * pi) / 1e6
print pole2_mhz

* simulated slew, the slower of the 10 to 90% rise and fall
save all @m.xdut3.xload.xm.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut3.xdriver.xm.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut3.xpair.xb.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut3.xmirror.xout.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut3.xtail.xm.msky130_fd_pr__pfet_g5v0d10v5[id]
tran 0.1n 820n 0 2n
meas tran rise_start when v(out3)=1.1 rise=1 td=20n
meas tran rise_end when v(out3)=1.9 rise=1 td=20n
meas tran fall_start when v(out3)=1.9 fall=1 td=420n
meas tran fall_end when v(out3)=1.1 fall=1 td=420n
let rise_vus = 0.8 / (rise_end - rise_start) / 1e6
let fall_vus = 0.8 / (fall_end - fall_start) / 1e6
print rise_vus fall_vus

* The rise is slower than the load current over CL + Cc, because FIRST must first fall far enough to turn
* the driver off while Cc couples the rising output back onto it; read both at the middle of the rise
meas tran load_rise find @m.xdut3.xload.xm.msky130_fd_pr__pfet_g5v0d10v5[id] at=150n
meas tran driver_rise find @m.xdut3.xdriver.xm.msky130_fd_pr__nfet_g5v0d10v5[id] at=150n
meas tran first_rise find v(xdut3.first) at=150n

* The fall is slower than Itail/Cc, because TAIL falls with the input, from near VDD where the tail is
* almost in triode, and the pair's capacitance on TAIL takes part of the tail current; read the currents
* and nodes at the middle of the fall
meas tran half_fall when v(out3)=1.5 fall=1 td=420n
meas tran first_fall find v(xdut3.first) when v(out3)=1.5 fall=1 td=420n
meas tran zero_fall find v(xdut3.zero) when v(out3)=1.5 fall=1 td=420n
meas tran tail_voltage_fall find v(xdut3.tail) when v(out3)=1.5 fall=1 td=420n
meas tran pair_fall find @m.xdut3.xpair.xb.msky130_fd_pr__pfet_g5v0d10v5[id] when v(out3)=1.5 fall=1 td=420n
meas tran mirror_fall find @m.xdut3.xmirror.xout.msky130_fd_pr__nfet_g5v0d10v5[id] when v(out3)=1.5 fall=1 td=420n
meas tran driver_fall find @m.xdut3.xdriver.xm.msky130_fd_pr__nfet_g5v0d10v5[id] when v(out3)=1.5 fall=1 td=420n
meas tran tail_fall find @m.xdut3.xtail.xm.msky130_fd_pr__pfet_g5v0d10v5[id] when v(out3)=1.5 fall=1 td=420n
meas tran tail_voltage_high find v(xdut3.tail) at=415n
.endc
