Two-stage Miller OTA, open-loop AC and follower slew, 1 pF load

* Hand-sized starting point. No size sits on an edge of the kit's model bins (L of 1, 2 or 4 um,
* W of 1, 3, 7, 15 or 20 um), where rounding can select either bin and move the figures.
.param ibias=1u wb=3.8 lb=5
.param w1=10 w3=2 w5=16 w6=24 w7=96
.param l1=2.2 l3=0.9 l5=5
.param cc=8.5 rz=5.25

.subckt miller_ota vdd vss inp inn out ibias

* bias diode
XB ibias ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L={lb} W={wb} nf=1 ad={wb*0.29} as={wb*0.29}
+ pd={2*(wb+0.29)} ps={2*(wb+0.29)} nrd={0.14/wb} nrs={0.14/wb} sa=0 sb=0 sd=0 mult=1 m=1

* tail and input pair
X5 tail ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L={l5} W={w5} nf=1 ad={w5*0.29} as={w5*0.29}
+ pd={2*(w5+0.29)} ps={2*(w5+0.29)} nrd={0.14/w5} nrs={0.14/w5} sa=0 sb=0 sd=0 mult=1 m=1
X1 mirror inn tail vdd sky130_fd_pr__pfet_g5v0d10v5 L={l1} W={w1} nf=1 ad={w1*0.29} as={w1*0.29}
+ pd={2*(w1+0.29)} ps={2*(w1+0.29)} nrd={0.14/w1} nrs={0.14/w1} sa=0 sb=0 sd=0 mult=1 m=1
X2 first inp tail vdd sky130_fd_pr__pfet_g5v0d10v5 L={l1} W={w1} nf=1 ad={w1*0.29} as={w1*0.29}
+ pd={2*(w1+0.29)} ps={2*(w1+0.29)} nrd={0.14/w1} nrs={0.14/w1} sa=0 sb=0 sd=0 mult=1 m=1

* mirror load
X3 mirror mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 L={l3} W={w3} nf=1 ad={w3*0.29} as={w3*0.29}
+ pd={2*(w3+0.29)} ps={2*(w3+0.29)} nrd={0.14/w3} nrs={0.14/w3} sa=0 sb=0 sd=0 mult=1 m=1
X4 first mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 L={l3} W={w3} nf=1 ad={w3*0.29} as={w3*0.29}
+ pd={2*(w3+0.29)} ps={2*(w3+0.29)} nrd={0.14/w3} nrs={0.14/w3} sa=0 sb=0 sd=0 mult=1 m=1

* second stage
X6 out first vss vss sky130_fd_pr__nfet_g5v0d10v5 L={l3} W={w6} nf=1 ad={w6*0.29} as={w6*0.29}
+ pd={2*(w6+0.29)} ps={2*(w6+0.29)} nrd={0.14/w6} nrs={0.14/w6} sa=0 sb=0 sd=0 mult=1 m=1
X7 out ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L={l5} W={w7} nf=1 ad={w7*0.29} as={w7*0.29}
+ pd={2*(w7+0.29)} ps={2*(w7+0.29)} nrd={0.14/w7} nrs={0.14/w7} sa=0 sb=0 sd=0 mult=1 m=1

* Compensation, MIM bottom plate on the output. The nulling resistor is a triode NMOS with its
* gate at VDD and a fixed width, so its length rz sets the resistance.
XRZ first vdd zero vss sky130_fd_pr__nfet_g5v0d10v5 L={rz} W=1.5 nf=1 ad=0.435 as=0.435
+ pd=3.58 ps=3.58 nrd=0.0933333 nrs=0.0933333 sa=0 sb=0 sd=0 mult=1 m=1
XCC zero out sky130_fd_pr__cap_mim_m3_1 W={cc} L={cc} mult=1 m=1
.ends

* open loop: the servo holds the output at DC and opens the loop above a few uHz
Vdda vdda 0 {vdd}
Ibiasa ibiasa 0 {ibias}
Vina inpa 0 dc 1.0 ac 1
Vrefa refa 0 1.0
Lservo outa inna 1G
Cservo inna refa 1
Cloada outa 0 1p
xopen vdda 0 inpa inna outa ibiasa miller_ota

* unity-gain follower stepped from 1.0 V to 2.0 V and back
Vddb vddb 0 {vdd}
Ibiasb ibiasb 0 {ibias}
Vinb inpb 0 pulse(1.0 2.0 20n 1n 1n 399n 1)
Cloadb outb 0 1p
xfollow vddb 0 inpb outb outb ibiasb miller_ota

* Gear integration, because a point far from a working bias can ring and take thousands of trapezoidal steps
.option method=gear

.control
op
let power_mw = -v(vdda) * i(vdda) * 1000
print power_mw

* open-loop gain and margins
ac dec 50 1 1g
let gain = vdb(outa)
let phase = 180 / pi * cph(v(outa))
let gain_db = gain[0]
print gain_db

* Neighbouring points of the sweep, for crossings interpolated between them
let last = length(gain) - 1
let order = vector(last)
let frequency_before = real(frequency[0, last - 1])
let frequency_after = real(frequency[1, last])
let gain_before = gain[0, last - 1]
let gain_after = gain[1, last]
let phase_before = phase[0, last - 1]
let phase_after = phase[1, last]

* Unity-gain frequency at the first fall through 0 dB, interpolated on the logarithmic grid.
* A gain that never reaches 0 dB gives no bandwidth and no margin (0 MHz and 0 deg), and a gain still
* above 0 dB at 1 GHz gives 1 GHz and the margin there, so that every point has figures to compare.
let down = (gain_before gt 0) * (gain_after le 0)
let found = vecmax(down)
let k = found * vecmin(down * order + (1 - down) * 1e9)
let part = gain_before[k] / (gain_before[k] - gain_after[k] + 1 - found)
let top = (1 - found) * (gain[last] gt 0)
let ubw = found * frequency_before[k] * exp(part * ln(frequency_after[k] / frequency_before[k])) + top * real(frequency[last])
let phase_ubw = found * (phase_before[k] + (phase_after[k] - phase_before[k]) * part) + top * phase[last]
let ubw_mhz = ubw / 1e6
let pm_deg = (found + top) * (180 + phase_ubw)
print ubw_mhz
print pm_deg

* Gain margin at the -180 deg crossing with the most gain, which is the first while the gain falls,
* interpolated between the two points around it.
* Where the phase never reaches -180 deg, the gain at 1 GHz is used instead, so gm_db is then a lower bound.
let crossing = (phase_before gt -180) * (phase_after le -180)
let step = abs(phase_before - phase_after) + 1 - crossing
let gain_cross = gain_before + (gain_after - gain_before) * (phase_before + 180) / step
let crossed = vecmax(crossing)
let gain_first = vecmax(crossing * gain_cross - (1 - crossing) * 1000)
let gm_db = -(crossed * gain_first + (1 - crossed) * gain[last])
print gm_db

* Follower slew from 10 to 90% of the 1 V step, the slower of rise and fall.
* An edge that does not reach 90% within the 400 ns after its step is slower than 2 V/us, and it reads
* 2 V/us times the share of the way from 1.0 V to 90% that it covered, so that slow points keep a slope.
* A fall from an output that never rose to 1.9 V reads as the rise does.
tran 1n 820n 0 1n
let out = v(outb)
let last = length(out) - 1
let order = vector(last)
let time_before = time[0, last - 1]
let time_after = time[1, last]
let out_before = out[0, last - 1]
let out_after = out[1, last]
let rising = (time_before ge 20n) * (time_after le 420n)
let falling = time_before ge 420n
let flat = out_after eq out_before

* First step of each edge that reaches a level, and the time it does, interpolated within the step
let past_a = rising * (out_after ge 1.1)
let past_b = rising * (out_after ge 1.9)
let past_c = falling * (out_after le 1.9)
let past_d = falling * (out_after le 1.1)
let found_a = vecmax(past_a)
let found_b = vecmax(past_b)
let found_c = vecmax(past_c)
let found_d = vecmax(past_d)
let at_a = found_a * vecmin(past_a * order + (1 - past_a) * 1e9)
let at_b = found_b * vecmin(past_b * order + (1 - past_b) * 1e9)
let at_c = found_c * vecmin(past_c * order + (1 - past_c) * 1e9)
let at_d = found_d * vecmin(past_d * order + (1 - past_d) * 1e9)
let share_a = (1.1 - out_before[at_a]) / (out_after[at_a] - out_before[at_a] + flat[at_a])
let share_b = (1.9 - out_before[at_b]) / (out_after[at_b] - out_before[at_b] + flat[at_b])
let share_c = (1.9 - out_before[at_c]) / (out_after[at_c] - out_before[at_c] - flat[at_c])
let share_d = (1.1 - out_before[at_d]) / (out_after[at_d] - out_before[at_d] - flat[at_d])
let share_a = (share_a + abs(share_a)) / 2
let share_b = (share_b + abs(share_b)) / 2
let share_c = (share_c + abs(share_c)) / 2
let share_d = (share_d + abs(share_d)) / 2
let share_a = (share_a + 1 - abs(share_a - 1)) / 2
let share_b = (share_b + 1 - abs(share_b - 1)) / 2
let share_c = (share_c + 1 - abs(share_c - 1)) / 2
let share_d = (share_d + 1 - abs(share_d - 1)) / 2
let time_a = time_before[at_a] + (time_after[at_a] - time_before[at_a]) * share_a
let time_b = time_before[at_b] + (time_after[at_b] - time_before[at_b]) * share_b
let time_c = time_before[at_c] + (time_after[at_c] - time_before[at_c]) * share_c
let time_d = time_before[at_d] + (time_after[at_d] - time_before[at_d]) * share_d

* Share of the way to 90% covered by an edge that ends short of it
let top = vecmax(rising * order)
let started = out_after[top] ge 1.9
let covered_rise = (out_after[top] - 1.0) / 0.9
let covered_fall = (out_after[top] - out[last]) / 0.9
let covered_rise = (covered_rise + abs(covered_rise)) / 2
let covered_fall = (covered_fall + abs(covered_fall)) / 2
let covered_rise = (covered_rise + 1 - abs(covered_rise - 1)) / 2
let covered_fall = (covered_fall + 1 - abs(covered_fall - 1)) / 2
let both_rise = found_a * found_b
let both_fall = found_c * found_d
let slew_rise = both_rise * 0.8 / (time_b - time_a + 1 - both_rise + (time_b le time_a)) / 1e6 + (1 - both_rise) * 2 * covered_rise
let slew_fall = both_fall * 0.8 / (time_d - time_c + 1 - both_fall + (time_d le time_c)) / 1e6 + (1 - both_fall) * 2 * covered_fall
let slew_fall = started * slew_fall + (1 - started) * slew_rise
let slew_vus = (slew_rise + slew_fall - abs(slew_rise - slew_fall)) / 2
print slew_vus
.endc
