Loop gain of the integrator at the reset and firing levels, miller_ota

* supply and reference
Vvdd vdd 0 {vdd}
Vref ref 0 1.0

* Integrator loop with the OTA output on x and VMEM on y. The off switches S1
* and S2, the dummy (on while S1 is off) and 80 fF for the comparator's input
* load the loop. The inductor and its source give VSUM a DC path that is open at
* the crossover and set VMEM to VREF + swing.
.subckt integrator vdd vss ref x y vsum swing=0
Ibias vdd ibias 1u
xbias vdd vss ibias pbias bias
xota vdd vss ref vsum x pbias vss miller_ota
xmembrane y vsum vss membrane
Ccomparator y vss 80f
Lhold y hold 1G
Vhold hold vsum {swing}
XS1 y vss vsum vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad='2*0.29' as='2*0.29' pd='2*(2+0.29)'
+ ps='2*(2+0.29)' nrd='0.14/2' nrs='0.14/2' sa=0 sb=0 sd=0 mult=1 m=1
XS2 vsum vss ref vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad='2*0.29' as='2*0.29' pd='2*(2+0.29)'
+ ps='2*(2+0.29)' nrd='0.14/2' nrs='0.14/2' sa=0 sb=0 sd=0 mult=1 m=1
XSD vsum vdd vsum vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad='1*0.29' as='1*0.29' pd='2*(1+0.29)'
+ ps='2*(1+0.29)' nrd='0.14/1' nrs='0.14/1' sa=0 sb=0 sd=0 mult=1 m=1
.ends

* VMEM = 1.0 V, voltage and current injection
Vinject_low_v y_low_v x_low_v dc 0 ac 1
xlow_v vdd 0 ref x_low_v y_low_v sum_low_v integrator swing=0
Vprobe_low_i y_low_i x_low_i dc 0
Iinject_low_i 0 x_low_i dc 0 ac 1
xlow_i vdd 0 ref x_low_i y_low_i sum_low_i integrator swing=0

* VMEM = 2.0 V, voltage and current injection
Vinject_high_v y_high_v x_high_v dc 0 ac 1
xhigh_v vdd 0 ref x_high_v y_high_v sum_high_v integrator swing=1
Vprobe_high_i y_high_i x_high_i dc 0
Iinject_high_i 0 x_high_i dc 0 ac 1
xhigh_i vdd 0 ref x_high_i y_high_i sum_high_i integrator swing=1

.control
op

* operating points
let vmem_low = v(y_low_v)
let vsum_low = v(sum_low_v)
let vmem_high = v(y_high_v)
let vsum_high = v(sum_high_v)
print vmem_low
print vsum_low
print vmem_high
print vsum_high

ac dec 50 1 1g

* loop gain from both injections, T = (Tv*Ti - 1)/(Tv + Ti + 2)
let tv_low = -v(x_low_v) / v(y_low_v)
let iy_low = -i(vprobe_low_i)
let ti_low = (1 - iy_low) / iy_low
let loop_low = (tv_low * ti_low - 1) / (tv_low + ti_low + 2)
let tv_high = -v(x_high_v) / v(y_high_v)
let iy_high = -i(vprobe_high_i)
let ti_high = (1 - iy_high) / iy_high
let loop_high = (tv_high * ti_high - 1) / (tv_high + ti_high + 2)

* Read each margin at the first fall through 0 dB. A loop gain that never falls
* through leaves its crossing unmeasured, which voids the run.
let loop_low_db = db(loop_low)
let loop_low_deg = 180 / pi * cph(loop_low)
meas ac cross_low when loop_low_db = 0 fall = 1
meas ac phase_low find loop_low_deg at = $&cross_low
let phase_margin_deg = 180 + phase_low
print phase_margin_deg

* Drop the first margin, so that a failed second measure leaves nothing to print.
unlet phase_margin_deg
let loop_high_db = db(loop_high)
let loop_high_deg = 180 / pi * cph(loop_high)
meas ac cross_high when loop_high_db = 0 fall = 1
meas ac phase_high find loop_high_deg at = $&cross_high
let phase_margin_deg = 180 + phase_high
print phase_margin_deg
.endc
