Neuron OTA with its bias cell and the membrane: loop gain, open-loop gain, PSRR, current, gate bias, slew and reset residue

* Chosen point: the DE run's best of runs/neuron_ota_sizing.md, rounded off the model bin edges
.param wb=2.29 lb=5.45 w5=11.12 w7=14.48
.param w1=39.26 l1=4.57 w3=11.44 l3=7.78 w6=2.52 l6=1.05
.param cc=7.85 rz=8.79

* Primitives as xschem netlists them, so that the cells below have the schematics' devices and names
.subckt mos_n D G S B  W=1 L=0.5 fingers=1
XM D G S B sky130_fd_pr__nfet_g5v0d10v5 L={L} W={W} nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.14/W' nrs='0.14/W'
+ sa=0 sb=0 sd=0 mult={fingers} m={fingers}
.ends

.subckt mos_p D G S B  W=1 L=0.5 fingers=1
XM D G S B sky130_fd_pr__pfet_g5v0d10v5 L={L} W={W} nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.14/W' nrs='0.14/W'
+ sa=0 sb=0 sd=0 mult={fingers} m={fingers}
.ends

.subckt differential_pair_p DA DB GA GB S B  W=4 L=4 fingers=4 dummies=1
XA DA GA S B sky130_fd_pr__pfet_g5v0d10v5 L={L} W={W} nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.14/W' nrs='0.14/W'
+ sa=0 sb=0 sd=0 mult={fingers} m={fingers}
XB DB GB S B sky130_fd_pr__pfet_g5v0d10v5 L={L} W={W} nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.14/W' nrs='0.14/W'
+ sa=0 sb=0 sd=0 mult={fingers} m={fingers}
XDUM B B B B sky130_fd_pr__pfet_g5v0d10v5 L={L} W={W} nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.14/W' nrs='0.14/W'
+ sa=0 sb=0 sd=0 mult={2*dummies} m={2*dummies}
.ends

.subckt current_mirror_n IN OUT S B  W=2 L=2 fingers=2 ratio=2 dummies=1
XREF IN IN S B sky130_fd_pr__nfet_g5v0d10v5 L={L} W={W} nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.14/W' nrs='0.14/W'
+ sa=0 sb=0 sd=0 mult={fingers} m={fingers}
XOUT OUT IN S B sky130_fd_pr__nfet_g5v0d10v5 L={L} W={W} nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.14/W'
+ nrs='0.14/W' sa=0 sb=0 sd=0 mult={fingers*ratio} m={fingers*ratio}
XDUM B B B B sky130_fd_pr__nfet_g5v0d10v5 L={L} W={W} nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.14/W' nrs='0.14/W'
+ sa=0 sb=0 sd=0 mult={2*dummies} m={2*dummies}
.ends

.subckt mim_array A B BOT  W=5 L=5 rows=4
XA A BOT sky130_fd_pr__cap_mim_m3_1 W={W} L={L} MF={2*rows} m={2*rows}
XB B BOT sky130_fd_pr__cap_mim_m3_1 W={W} L={L} MF={2*rows} m={2*rows}
XDUM BOT BOT sky130_fd_pr__cap_mim_m3_1 W={W} L={L} MF={2*rows+12} m={2*rows+12}
.ends

* Bias: NMOS diode on IBIAS, mirrored 1:1 into the PMOS diode whose unit the tail and load repeat
.subckt bias vdd vss ibias pbias
xmirror ibias pbias vss vss current_mirror_n W=2 L=4.5 fingers=2 ratio=1 dummies=1
xdiode pbias pbias vdd vdd mos_p W={wb} L={lb} fingers=1
.ends

* Two-stage Miller OTA. The pair's body is its common source, the nulling resistor is a triode NMOS
* with its gate at VDD, and S3 shorts the Miller capacitor from ZERO to OUT while PHA is high.
.subckt miller_ota vdd vss inp inn out pbias pha
xtail tail pbias vdd vdd mos_p W={w5/4} L={lb} fingers=4
xpair mir first inn inp tail tail differential_pair_p W={w1/2} L={l1} fingers=2 dummies=1
xmirror mir first vss vss current_mirror_n W={w3/2} L={l3} fingers=2 ratio=1 dummies=1
xload out pbias vdd vdd mos_p W={w7/8} L={lb} fingers=8
xnulling first vdd zero vss mos_n W=1.5 L={rz} fingers=1
xdriver out first vss vss mos_n W={w6/4} L={l6} fingers=4
xmiller zero zero out mim_array W={cc} L={cc} rows=1
xs3 zero pha out vss mos_n W=2 L=0.5 fingers=1
.ends

* Membrane, top plates on VSUM and bottom plates and dummy ring on VMEM
.subckt membrane vmem vsum vss
xmembrane vsum vsum vmem mim_array W=7.75 L=7.75 rows=2
.ends

* Pelgrom terms of one input device and one mirror device, 12 and 8.2 mV um
Vpair pair 0 {12/sqrt(w1*l1)}
Vmirror mirror 0 {8.2/sqrt(w3*l3)}

* Supplies shared by every copy but the PSRR copy
Vdd vdd 0 {vdd}
Vref ref 0 1.0

* Open loop: LC servo, 1 pF load
Iba vdd iba 1u
xba vdd 0 iba pba bias
Vina ina 0 dc 1.0 ac 1
Lservo outa inna 1G
Cservo inna ref 1
Cloada outa 0 1p
xa vdd 0 ina inna outa pba 0 miller_ota

* Integrator loop at VMEM = 1.0 V (k = 0) and 2.0 V (k = 1), each with a voltage injection (v) and a
* current injection (i) at the probe between the OTA output (x) and the rest of the loop (y). A 1 GOhm
* resistor and its DC source give VSUM a DC path that is open at the crossover. The signoff bench uses
* a 1 GH inductor there, but a railed point with that inductor stops the transient of the whole deck at
* its first timepoint, and the two agree above a few kHz. The off switches S1 and S2, the dummy (on
* while S1 is off) and 80 fF for the comparator's input load the loop.
.subckt loop vdd vss ref x y vsum vlevel=0
Ib vdd ib 1u
xb vdd vss ib pb bias
xo vdd vss ref vsum x pb vss miller_ota
xm y vsum vss membrane
Rhold y hold 1G
Vhold hold vsum {vlevel}
Ccomp y vss 80f
XS1 y vss vsum vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad='2*0.29' as='2*0.29' pd='2*(2+0.29)'
+ ps='2*(2+0.29)' nrd='0.14/2' nrs='0.14/2' sa=0 sb=0 sd=0 mult=1 m=1
XS2 vsum vss ref vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad='2*0.29' as='2*0.29' pd='2*(2+0.29)'
+ ps='2*(2+0.29)' nrd='0.14/2' nrs='0.14/2' sa=0 sb=0 sd=0 mult=1 m=1
XSD vsum vdd vsum vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad='1*0.29' as='1*0.29' pd='2*(1+0.29)'
+ ps='2*(1+0.29)' nrd='0.14/1' nrs='0.14/1' sa=0 sb=0 sd=0 mult=1 m=1
.ends
Vv0 y0v x0v dc 0 ac 1
xv0 vdd 0 ref x0v y0v s0v loop vlevel=0
Vi0 y0i x0i dc 0
Ii0 0 x0i dc 0 ac 1
xi0 vdd 0 ref x0i y0i s0i loop vlevel=0
Vv1 y1v x1v dc 0 ac 1
xv1 vdd 0 ref x1v y1v s1v loop vlevel=1
Vi1 y1i x1i dc 0
Ii1 0 x1i dc 0 ac 1
xi1 vdd 0 ref x1i y1i s1i loop vlevel=1

* Follower at VREF with ripple on its own supply, for PSRR, current and gate bias. Vota measures
* the OTA's own current, the tail and second-stage currents that it mirrors from the bias cell.
Vddp vddp 0 dc {vdd} ac 1
Vota vddp vddo 0
Ibp vddp ibp 1u
xbp vddp 0 ibp pbp bias
Cloadp outp 0 1p
xp vddo 0 ref outp outp pbp 0 miller_ota

* Follower stepped from 1.0 V to 2.0 V and back, for slew
Ibs vdd ibs 1u
xbs vdd 0 ibs pbs bias
Vins ins 0 pulse(1.0 2.0 20n 1n 1n 399n 1)
Cloads outs 0 1p
xs vdd 0 ins outs outs pbs 0 miller_ota

* Reset at 200 nA. S1 holds the OTA as a follower at the operating point and opens at 10 ns, 2 uA
* more lifts VMEM to about 2.0 V by 760 ns, phase A (S1, S2 and S3) runs from 760 to 790 ns and
* phase B (S1 alone) to 860 ns. Gate edges take 2 ns, and each time is the middle of an edge.
Ibr vdd ibr 1u
xbr vdd 0 ibr pbr bias
xr vdd 0 ref vsumr vmemr pbr pha miller_ota
xmr vmemr vsumr 0 membrane
Iinr vsumr 0 200n
Iboost vsumr 0 pwl(0 0 9n 0 11n 2u 459n 2u 461n 0)
XS1 vmemr s1 vsumr 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad='2*0.29' as='2*0.29' pd='2*(2+0.29)'
+ ps='2*(2+0.29)' nrd='0.14/2' nrs='0.14/2' sa=0 sb=0 sd=0 mult=1 m=1
XS2 vsumr pha ref 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad='2*0.29' as='2*0.29' pd='2*(2+0.29)'
+ ps='2*(2+0.29)' nrd='0.14/2' nrs='0.14/2' sa=0 sb=0 sd=0 mult=1 m=1
XSD vsumr s1b vsumr 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad='1*0.29' as='1*0.29' pd='2*(1+0.29)'
+ ps='2*(1+0.29)' nrd='0.14/1' nrs='0.14/1' sa=0 sb=0 sd=0 mult=1 m=1
Vs1 s1 0 pwl(0 {vdd} 9n {vdd} 11n 0 759n 0 761n {vdd} 859n {vdd} 861n 0)
Vs1b s1b 0 pwl(0 0 9n 0 11n {vdd} 759n {vdd} 761n 0 859n 0 861n {vdd})
Vpha pha 0 pwl(0 0 759n 0 761n {vdd} 789n {vdd} 791n 0)

.option method=gear

.control
op

* Supply current of the follower's OTA, and the second-stage gate bias
let current_ua = i(vota) * 1e6
print current_ua
let gate_bias_mv = abs(v(xp.first) - 1.0) * 1000
print gate_bias_mv

* Offset sigma of the pair and its mirror load, the load referred to the input by gm3/gm1
let gm_pair = @m.xp.xpair.xb.msky130_fd_pr__pfet_g5v0d10v5[gm]
let gm_mirror = @m.xp.xmirror.xref.msky130_fd_pr__nfet_g5v0d10v5[gm]
let offset_mv = sqrt(2 * (v(pair)^2 + (v(mirror) * gm_mirror / gm_pair)^2))
print offset_mv

* Headroom of the tail with the inputs at VREF and of the load with VMEM at 2.0 V, the smaller
let tail_room = abs(@m.xp.xtail.xm.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xp.xtail.xm.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let load_room = abs(@m.xv1.xo.xload.xm.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xv1.xo.xload.xm.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let headroom_v = (tail_room + load_room - abs(tail_room - load_room)) / 2
print headroom_v

* Transient first, because a transient that follows the AC analysis after alterparam and reset can fail
* at its initial timepoint
tran 0.1n 1070n 0 2n

* Residue 20 ns and 200 ns after S1 opens at 860 ns, less the ramp at the slope that IIN gave from 600
* to 740 ns; the later reading catches an OTA that is still settling when the membrane is released
let across = v(vmemr) - v(vsumr)
meas tran ramp_start find across at=600n
meas tran ramp_end find across at=740n
meas tran residue_early find across at=880n
meas tran residue_late find across at=1060n
let slope = (ramp_end - ramp_start) / 140n
let early = abs(residue_early - slope * 20n)
let late = abs(residue_late - slope * 200n)
let residue_mv = (early + late + abs(early - late)) / 2 * 1000
print residue_mv

* Tracking error of the summing node during the ramp, Cc*IIN/(C*gm1) by hand
meas tran vsum_ramp find v(vsumr) at=700n
let tracking_mv = abs(1.0 - vsum_ramp) * 1000
print tracking_mv

* Follower slew from 10 to 90% of the 1 V step, the slower of rise and fall.
* An edge that does not reach 90% within the 400 ns after its step is slower than 2 V/us, and it reads
* 2 V/us times the share of the way from 1.0 V to 90% that it covered, so that slow points keep a slope.
* A fall from an output that never rose to 1.9 V reads as the rise does.
let out = v(outs)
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

ac dec 50 1 1g

* Open-loop gain at 1 Hz and unity-gain frequency at the first fall through 0 dB,
* interpolated on the logarithmic grid; a gain that never falls through 0 dB reads 0 MHz
let gain = vdb(outa)
let gain_db = gain[0]
print gain_db
let last = length(gain) - 1
let order = vector(last)
let frequency_before = real(frequency[0, last - 1])
let frequency_after = real(frequency[1, last])
let gain_before = gain[0, last - 1]
let gain_after = gain[1, last]
let down = (gain_before gt 0) * (gain_after le 0)
let found = vecmax(down)
let k = found * vecmin(down * order + (1 - down) * 1e9)
let part = gain_before[k] / (gain_before[k] - gain_after[k] + 1 - found)
let ubw_mhz = found * frequency_before[k] * exp(part * ln(frequency_after[k] / frequency_before[k])) / 1e6
print ubw_mhz

* PSRR at 10 kHz
let psrr_db = -vdb(outp)[200]
print psrr_db

* Loop gain from both injections, T = (Tv*Ti - 1)/(Tv + Ti + 2)
let tv0 = -v(x0v) / v(y0v)
let iy0 = -i(vi0)
let ti0 = (1 - iy0) / iy0
let loop0 = (tv0 * ti0 - 1) / (tv0 + ti0 + 2)
let tv1 = -v(x1v) / v(y1v)
let iy1 = -i(vi1)
let ti1 = (1 - iy1) / iy1
let loop1 = (tv1 * ti1 - 1) / (tv1 + ti1 + 2)

* Phase margin at the first fall of each loop gain through 0 dB, 0 deg where it never falls through
let gain = db(loop0)
let phase = 180 / pi * cph(loop0)
let gain_before = gain[0, last - 1]
let gain_after = gain[1, last]
let phase_before = phase[0, last - 1]
let phase_after = phase[1, last]
let down = (gain_before gt 0) * (gain_after le 0)
let found = vecmax(down)
let k = found * vecmin(down * order + (1 - down) * 1e9)
let part = gain_before[k] / (gain_before[k] - gain_after[k] + 1 - found)
let pm_low = found * (180 + phase_before[k] + (phase_after[k] - phase_before[k]) * part)
let gain = db(loop1)
let phase = 180 / pi * cph(loop1)
let gain_before = gain[0, last - 1]
let gain_after = gain[1, last]
let phase_before = phase[0, last - 1]
let phase_after = phase[1, last]
let down = (gain_before gt 0) * (gain_after le 0)
let found = vecmax(down)
let k = found * vecmin(down * order + (1 - down) * 1e9)
let part = gain_before[k] / (gain_before[k] - gain_after[k] + 1 - found)
let pm_high = found * (180 + phase_before[k] + (phase_after[k] - phase_before[k]) * part)
let pm_deg = (pm_low + pm_high - abs(pm_low - pm_high)) / 2
print pm_deg
.endc
