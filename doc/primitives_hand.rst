Hand calculations of the primitive test cells
=============================================

Each primitive test cell is measured by one testbench in benches/, and each of its binding rows in signoff/primitives.toml is the hand figure of this page with a stated allowance. The hand figures are worked from the PDK's model files under ``$PDK_ROOT/sky130A/libs.tech/combined/`` and, where the drawn layout matters, from the netlist that ``signoff extract`` writes. They were written before the benches were first run, and the simulated figures are set beside them in the results of each section.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Cell
     - Figures
   * - benches/guard_ring_switch.sp
     - test_guard_ring
     - ron_n_kohm, ron_p_kohm, ioff_n_pa
   * - benches/mirror_ratio.sp
     - test_current_mirror
     - n_ratio, p_ratio, n_error_pct, p_error_pct, n_error_mid_pct, p_error_mid_pct, n_vgs_v, p_vsg_v
   * - benches/pair_offset.sp
     - test_differential_pair
     - offset_mv, gm_ua_per_v, vsg_v
   * - benches/mim_match.sp
     - test_mim_array
     - cap_a_ff, cap_b_ff, mismatch_pct

You can run any testbench alone with ``signoff sim signoff/primitives.toml BENCH``. Add ``--schematic`` to simulate the xschem netlists in place of the extracted layouts, ``--corner tt`` to pick corners, and ``--samples 40`` to draw the mismatch samples of the sigma rows.

PDK facts
---------

The thick-oxide devices are BSIM4 models binned in length and width. Every hand figure below takes the parameters of the bin that holds the drawn size, with the length and width terms of the binning applied (binunit = 2, so Leff and Weff are in metres). The temperature of the parameters is 30 C (tnom).

.. list-table:: Model bins and binned parameters at tt
   :header-rows: 1

   * - Device
     - Finger
     - Bin
     - Leff, Weff (um)
     - abs(VTH0) (V)
     - U0 (cm2/Vs)
     - TOXE (nm)
     - Slope factor n
   * - nfet_g5v0d10v5
     - 2 x 0.5
     - nhv_model.42
     - 0.347, 1.957
     - 0.812
     - 467
     - 11.6
     - 1.13
   * - nfet_g5v0d10v5
     - 2 x 2
     - nhv_model.38
     - 1.847, 1.957
     - 0.798
     - 410
     - 11.6
     - 1.14
   * - pfet_g5v0d10v5
     - 4 x 0.5
     - phv_model.28
     - 0.409, 3.975
     - 0.999
     - 198
     - 11.75
     - 1.75
   * - pfet_g5v0d10v5
     - 2 x 2
     - phv_model.31
     - 1.909, 1.975
     - 0.981
     - 203
     - 11.75
     - 1.58
   * - pfet_g5v0d10v5
     - 4 x 4
     - phv_model.23
     - 3.909, 3.975
     - 0.993
     - 211
     - 11.75
     - 1.78

The slope factor is BSIM4's n = 1 + NFACTOR (eps_Si/Xdep)/Cox + CIT/Cox at zero body bias, with NDEP = 1.7e17 cm-3. The NFET's negative CIT (-8e-4 F/m2) makes its n close to 1.1, which is lower than the body-effect figure of about 1.45 that K1 alone would give.

The process corners move only DELVTO and the drawn-to-effective offsets, because the corner lines for mobility, saturation velocity and oxide thickness are commented out in the device subcircuits. DELVTO is the corner's sw_vth0 times a size factor written in the subcircuit, (0.10 x 8/l + 0.90)(0.045 x 7/w + 0.955)(1.0007 - 0.0007 x 56/(l w)) for the NFET and (0.011 x 8/l + 0.989)(1.012 - 0.012 x 7/w)(0.997 + 0.003 x 56/(w l)) for the PFET. The factor is 2.67 for the 2 x 0.5 um NFET, so a corner shift of 20 mV becomes 53 mV there.

.. list-table:: Corner shifts of the thick-oxide devices (parameters_fet_*.spice)
   :header-rows: 1

   * - Process
     - NFET sw_vth0
     - PFET sw_vth0
     - sw_polycd (Leff)
     - sw_activecd (Weff)
   * - tt
     - 0
     - 0
     - 0
     - 0
   * - ss
     - +20 mV
     - -40 mV
     - +5.5 nm (Leff +11 nm)
     - +22.5 nm (Weff -45 nm)
   * - ff
     - -20 mV
     - +40 mV
     - -5.5 nm
     - -22.5 nm
   * - sf
     - -45 mV
     - -80 mV
     - 0
     - 0
   * - fs
     - +45 mV
     - +80 mV
     - 0
     - 0

A negative PFET shift makes VTH0 more negative, so the PFET is slow at ss and sf. Note that the NFET shift at sf is negative, so for these thick-oxide devices the PDK's sf corner holds a fast NFET and a slow PFET, and fs the reverse.

Temperature lowers the threshold by (KT1 + KT2 Vbs)(T/Tnom - 1), with a binned KT1 of -0.35 V (2 x 0.5 um NFET) and -0.60 V (4 x 0.5 um PFET), so by about 0.10 V and 0.18 V at 125 C. Mobility falls as (T/Tnom)^UTE with UTE near -1.3, a factor of 0.71 at 125 C.

Mismatch
~~~~~~~~

The mismatch sections (tt_mm) add AGAUSS(0, 1, 1) x sw_mm_vth0 / sqrt(l w mult) to DELVTO, with sw_mm_vth0 = 8.2e-3 V um for nfet_g5v0d10v5 and 1.2e-2 V um for pfet_g5v0d10v5 (models_global.spice). These are the 8.2 mV um and 12 mV um of the architecture. Only the threshold varies, so the current mismatch of a pair is the threshold mismatch times gm/I. The MIM capacitance of one instance is multiplied by 1 + AGAUSS x 4.7e-3 / sqrt(wc lc mult), with wc and lc the plate sides plus sw_cap_mim_dw in um.

Each instance line draws one number. The ``m`` of an instance multiplies the device but does not enter ``mult``, so a group written as one line with m = fingers has the sigma of a single finger. The xschem netlists write every group that way, while the netlist that ``signoff extract`` writes has one line for each drawn finger (for example eight lines of ``w=4 l=4`` for the pair's two sides), so the extracted netlist draws one number per finger. The sigma on the schematic is therefore sqrt(fingers) larger than on the layout. The limits are set from the extracted figure, which is the one that a drawn group of fingers shows, and the schematic figure is given beside it.

A sigma estimated from 40 samples has a relative standard error of 1/sqrt(2 x 39) = 11.3%. Every sigma limit allows at least 2.5 standard errors (28%) above the hand figure, so that a design that meets its hand figure fails on fewer than one draw in a hundred.

Simulation runs
---------------

The figures of the results tables come from these runs, made after the hand figures above were written. The option ``-j 3`` only sets the cores used.

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - Netlists
   * - S1
     - ``signoff sim signoff/primitives.toml guard_ring_switch mirror_ratio pair_offset mim_match --schematic --samples 0 -j 3``
     - xschem, five corners
   * - S2
     - ``signoff sim signoff/primitives.toml mirror_ratio pair_offset mim_match --schematic --samples 40 -j 3``
     - xschem, 40 mismatch samples at tt
   * - S3
     - ``signoff sim signoff/primitives.toml pair_offset --schematic --corner tt --samples 200 -j 3``
     - xschem, 200 mismatch samples at tt
   * - E1
     - ``signoff sim signoff/primitives.toml guard_ring_switch mirror_ratio pair_offset mim_match -j 3``
     - extracted, five corners and 40 mismatch samples at tt
   * - E2
     - ``signoff run signoff/primitives.toml --only spec -j 3``
     - extracted, the spec check (13 of the 15 rows met, and the corners item)

On the layouts in build/gds when these runs were made, the corner figures of S1 and E1 agree to within 0.1%, and the tables give one value where they agree. The exceptions are ioff_n_pa and the MIM figures, where junction area and wiring enter, and p_error_mid_pct at ss_hot and ff_cold. The model bins of both devices meet at L = 2 um and 4 um, and an xschem netlist that passes L through a subcircuit parameter can land in the bin on the other side of the edge from the literal l=2 of the extracted netlist. The two bins give slightly different thresholds and impact-ionization currents, which shows most at VSD = 1.8 V and -40 C.

test_guard_ring
---------------

The NMOS (2 um / 0.5 um, body VSS) is the candidate for the neuron's reset switches, and the PMOS (4 um / 0.5 um, body VDD through its n-well ring) is the same device class in an n-well ring.

.. list-table:: Bias of benches/guard_ring_switch.sp
   :header-rows: 1

   * - Figure
     - Gate
     - Source
     - Drain
     - Measured
   * - ron_n_kohm
     - VDD
     - 1.0 V (VREF)
     - 1.01 V
     - 10 mV over the drain current, in kOhm
   * - ron_p_kohm
     - 0 V
     - 2.0 V
     - 1.99 V
     - 10 mV over the drain current, in kOhm
   * - ioff_n_pa
     - 0 V
     - 1.0 V
     - 2.0 V (VTHR)
     - current into the NMOS drain, in pA

On-resistance
~~~~~~~~~~~~~

At 10 mV the device is deep in triode, so

    Ron = Leff / (Weff ueff Cox (VGS - VT)) + Rds + Rext

The threshold with the source above the body is

    VT = VTH0 + DELVTO + K1 (sqrt(phis + VSB) - sqrt(phis)) sqrt(1 + LPEB/Leff) + K2 VSB + K1 (sqrt(1 + LPE0/Leff) - 1) sqrt(phis) + (KT1 - KT2 VSB)(T/Tnom - 1)

with phis = 0.82 V, and the PFET adds its short-channel term -DVT0 theta (Vbi - phis), about -0.15 V at L = 0.5 um. The mobility is U0 (T/Tnom)^UTE / (1 + (UA + UC Vbs) E + UB E^2), with the field of mobmod = 0, E = ((VGS - VT) + 2 VT)/TOXE, and UA, UB, UC moved by UA1, UB1, UC1 with temperature. Rds = RDSW (1/(1 + PRWG (VGS - VT)) + PRWB (sqrt(phis + VSB) - sqrt(phis))) / Weff[um] is the bias-dependent source and drain resistance of rdsmod = 0, and Rext = 2 (0.14/w) RSH is the diffusion resistance that the subcircuit sets through nrd and nrs (RSH = 89.1/w + 443.5 Ohm for the NFET and 361/w + 1489 Ohm for the PFET).

.. list-table:: Hand figures of the NMOS switch (gate at VDD, source at 1.0 V)
   :header-rows: 1

   * - Corner
     - VT (V)
     - VGS - VT (V)
     - ueff (cm2/Vs)
     - Channel (kOhm)
     - Rds + Rext (kOhm)
     - Ron (kOhm)
   * - tt
     - 1.047
     - 1.25
     - 407
     - 1.17
     - 0.43
     - 1.60
   * - ss_hot
     - 1.001
     - 1.00
     - 253
     - 2.49
     - 0.44
     - 2.93
   * - ff_cold
     - 1.058
     - 1.54
     - 618
     - 0.59
     - 0.41
     - 1.01
   * - sf
     - 0.927
     - 1.37
     - 412
     - 1.05
     - 0.43
     - 1.48
   * - fs
     - 1.168
     - 1.13
     - 402
     - 1.31
     - 0.43
     - 1.74

At ss_hot the threshold is 1.00 V with 0.24 V of body effect, so VGS - VT is 1.00 V, above the 0.9 V of the architecture's headroom table.

.. list-table:: Hand figures of the PMOS (gate at 0 V, source at 2.0 V, body at VDD)
   :header-rows: 1

   * - Corner
     - VSB (V)
     - abs(VT) (V)
     - VSG - abs(VT) (V)
     - ueff (cm2/Vs)
     - Ron (kOhm)
   * - tt
     - 1.3
     - 1.228
     - 0.77
     - 118
     - 4.15
   * - ss_hot
     - 1.0
     - 1.034
     - 0.97
     - 81
     - 4.98
   * - ff_cold
     - 1.6
     - 1.350
     - 0.65
     - 168
     - 3.40
   * - sf
     - 1.3
     - 1.327
     - 0.67
     - 117
     - 4.77
   * - fs
     - 1.3
     - 1.128
     - 0.87
     - 120
     - 3.66

The PFET's mobility is degraded by a large UA (2.4e-9 m/V), so ueff is 0.6 of U0, and its overdrive is small because the source sits 1.3 V below its body at tt. The PMOS is therefore 2.6 times the NMOS's resistance at tt for twice its width.

Off leakage
~~~~~~~~~~~

With the gate at 0 V and the source at 1.0 V, the channel is 2 V below threshold and contributes nothing measurable, and GIDL at 1.2 V (VDS - VGS - EGIDL) is below 1e-25 A. The drain current is the drain junction's reverse saturation current, JSS AD + JSWS (PD - Weff) (permod = 1), with JSS = 3.75e-4 A/m2 and JSWS = 5.84e-11 A/m at 30 C, scaled by exp((Eg(Tnom)/vt(Tnom) - Eg(T)/vt(T) + XTIS ln(T/Tnom))/NJS) with XTIS = 0.76 and NJS = 1.077. That factor is 3.3e4 at 125 C. The extracted drain is AD = 0.58 um2 and PD = 4.58 um (``signoff extract signoff/primitives.toml``), so the leakage is 7.2 pA (area) plus 5.0 pA (sidewall), 12.1 pA at ss_hot, and 2.4e-4 pA at 27 C. The schematic has AD = 0 and shows no junction current. The testbench sets gmin to 1e-15 S because ngspice adds gmin across every junction, which at the default 1e-12 S would read 2 pA at 2 V.

Limits
~~~~~~

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Hand figure (worst corner)
     - Limit
     - Allowance
   * - switch_ron
     - guard_ring_switch.ron_n_kohm
     - 2.93 kOhm (ss_hot)
     - at most 4.29 kOhm
     - 46%, the margin to the reset budget
   * - pmos_ron
     - guard_ring_switch.ron_p_kohm
     - 4.98 kOhm (ss_hot)
     - at most 6.7 kOhm
     - 35%
   * - switch_leakage
     - guard_ring_switch.ioff_n_pa
     - 12.1 pA (ss_hot)
     - at most 20 pA
     - 65%

The NMOS limit is the neuron's reset budget. Phase A lasts 30 ns and Ron C must be at most a seventh of it with C = 1 pF, so Ron is at most 4.29 kOhm at ss_hot, and the same bound holds at every corner. The 35% of the PMOS covers the hand model's error in a threshold that is built from seven terms (each 50 mV of threshold error is 7% of Ron at ss_hot) and in the mobility degradation. The leakage limit is 1% of the neuron's smallest input current (2 nA), because both switches put a junction on the summing node. The 65% above the hand figure covers a larger drain drawn later and the spread of the junction's temperature law.

Comparison with the hand figures
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The simulated ron_n_kohm must lie within 30% of the hand figure at every corner. A drain current taken with the wrong sign gives a negative resistance, and a switch of half or twice its width moves Ron by close to a factor of 2, so either would be seen.

Results
~~~~~~~

.. list-table:: test_guard_ring, hand figures against runs S1 and E1
   :header-rows: 1

   * - Corner
     - ron_n_kohm hand
     - ron_n_kohm (S1, E1)
     - ron_p_kohm hand
     - ron_p_kohm (S1, E1)
     - ioff_n_pa hand (extracted)
     - ioff_n_pa (E1)
     - ioff_n_pa (S1)
   * - tt
     - 1.60
     - 1.678 (+5%)
     - 4.15
     - 4.335 (+5%)
     - 0.0022
     - 0.0022
     - 0.012
   * - ss_hot
     - 2.93
     - 3.093 (+6%)
     - 4.98
     - 5.031 (+1%)
     - 12.1
     - 12.12
     - 0.012
   * - ff_cold
     - 1.01
     - 1.059 (+5%)
     - 3.40
     - 3.696 (+9%)
     - 0.002
     - 0.0020
     - 0.012
   * - sf
     - 1.48
     - 1.550 (+5%)
     - 4.77
     - 5.007 (+5%)
     - 0.0022
     - 0.0022
     - 0.012
   * - fs
     - 1.74
     - 1.834 (+6%)
     - 3.66
     - 3.819 (+4%)
     - 0.0022
     - 0.0022
     - 0.012

The hand leakage below 1 pA is the 2 fA that gmin (1e-15 S) carries at 2 V plus the junction current. Every ron_n_kohm lies 5% to 6% above its hand figure, inside the 30% of the comparison, and all three rows are met at every corner on both netlists.

test_current_mirror
-------------------

Both 1:2 mirrors are fed 1 uA into the diode. The output is held by a controlled source at the diode's own voltage, so both devices see the same VDS, and then at the fixed voltage VDD/2. The testbench steps a selector source from 0 to 1 to switch between the two, and prints

    n_ratio = I(NOUT) / I(NIN),  n_error_pct = 100 (n_ratio / 2 - 1)

and the same for the PMOS, with n_error_mid_pct and p_error_mid_pct at VDD/2.

Systematic error
~~~~~~~~~~~~~~~~

With equal VDS, equal size and no mismatch the output is exactly twice the input, so the hand error is 0 at every corner, and the ratio is 2.000. The drain junctions add at most 50 pA at 125 C against 2 uA, which is 0.003%.

Output at VDD/2
~~~~~~~~~~~~~~~

At VDD/2 the output VDS exceeds the diode's, and channel-length modulation raises the output current. The diode operates in moderate inversion, so the hand figure uses the EKV interpolation with the specific current Ispec = 2 n ueff Cox (W/L) UT^2 and the inversion coefficient IC = I / Ispec, and BSIM4's CLM term,

    Ids(VDS) / Idsat = 1 + ln((VAsat + Cclm (VDS - Vdsat)) / VAsat) / Cclm,  Cclm = (1/PCLM) F (1 + PVAG Vgsteff/(Esat Leff)) (Leff + Vdsat/Esat) / litl

with litl = sqrt(3 XJ TOXE) = 72 nm and VAsat close to Esat Leff. The DIBL term of the output resistance is negligible for both devices at L = 2 um (VADIBL over 4 kV).

.. list-table:: Hand figures of the mirrors at 1 uA
   :header-rows: 1

   * - Corner
     - NMOS IC
     - NMOS VGS (V)
     - NMOS error at VDD/2
     - PMOS IC
     - PMOS VSG (V)
     - PMOS error at VDD/2
   * - tt
     - 2.5
     - 0.883
     - +1.90%
     - 5.5
     - 1.158
     - +0.76%
   * - ss_hot
     - 2.3
     - 0.811
     - +1.64%
     - 4.6
     - 1.046
     - +0.82%
   * - ff_cold
     - 2.7
     - 0.922
     - +2.21%
     - 6.3
     - 1.218
     - +0.88%
   * - sf
     - 2.5
     - 0.819
     - +2.12%
     - 5.6
     - 1.244
     - +0.61%
   * - fs
     - 2.6
     - 0.948
     - +1.69%
     - 5.3
     - 1.072
     - +0.93%

The error is positive at every corner because the output always sits at a larger VDS than the diode (for the PMOS, a larger VSD).

Mismatch
~~~~~~~~

The ratio error of one sample is -gm/I (VT,out - VT,ref). The EKV transconductance efficiency at tt is gm/I = 2 / (n UT (1 + sqrt(1 + 4 IC))), 15.7 /V for the NMOS and 8.5 /V for the PMOS. A 2 x 2 um finger has a threshold sigma of 8.2/2 = 4.1 mV (NFET) or 12/2 = 6.0 mV (PFET).

.. list-table:: Sigma of the ratio error at tt
   :header-rows: 1

   * - Mirror
     - Extracted: reference (2 fingers), output (4 fingers), difference
     - Extracted sigma
     - Schematic: one draw per group, difference
     - Schematic sigma
   * - NMOS
     - 2.90 mV, 2.05 mV, 3.55 mV
     - 5.6%
     - 4.1 mV each, 5.80 mV
     - 9.1%
   * - PMOS
     - 4.24 mV, 3.00 mV, 5.20 mV
     - 4.4%
     - 6.0 mV each, 8.49 mV
     - 7.2%

Limits
~~~~~~

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Hand figure
     - Limit
     - Allowance
   * - nmos_mirror_error
     - mirror_ratio.n_error_pct
     - 0
     - -0.2% to +0.2%
     - solver tolerance and junction leakage
   * - pmos_mirror_error
     - mirror_ratio.p_error_pct
     - 0
     - -0.2% to +0.2%
     - as above
   * - nmos_mirror_error_mid
     - mirror_ratio.n_error_mid_pct
     - +1.64% to +2.21%
     - 0 to 5.5%
     - 2.5 times the worst corner
   * - pmos_mirror_error_mid
     - mirror_ratio.p_error_mid_pct
     - +0.61% to +0.93%
     - 0 to 2.3%
     - 2.5 times the worst corner
   * - nmos_mirror_sigma
     - sigma of mirror_ratio.n_error_pct, 40 samples
     - 5.6%
     - at most 8.4%
     - 50%
   * - pmos_mirror_sigma
     - sigma of mirror_ratio.p_error_pct, 40 samples
     - 4.4%
     - at most 6.6%
     - 50%

The matched rows catch a wrong finger count or a swapped pin, each of which moves the ratio by 25% or more, and the 0.2% allows the DC solver's tolerance (the testbench sets reltol to 1e-6). The output-resistance rows allow a factor of 2.5 because Vdsat and VAsat in moderate inversion are known by hand only to within a factor of about 2, and their lower bound of 0 holds the sign. The sigma rows allow 28% for 40 samples and a further 20% for gm/I, which the EKV interpolation gives to about 20% at IC near 3 (1.28 x 1.2 = 1.5).

Comparison with the hand figures
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The simulated n_ratio and p_ratio must lie within 2% of 2.000 at every corner. A swapped reference and output gives 0.5, a doubled reference gives 1.0, and a current read with the wrong sign gives -2.0. The diode voltages n_vgs_v and p_vsg_v must lie within 10% of the hand figures above, which confirms that the reference current is 1 uA and not a multiple of it.

Results
~~~~~~~

.. list-table:: test_current_mirror, corner figures of runs S1 and E1
   :header-rows: 1

   * - Corner
     - n_ratio, p_ratio
     - n_vgs_v (hand)
     - p_vsg_v (hand)
     - n_error_mid_pct (hand)
     - p_error_mid_pct (hand)
   * - tt
     - 2.000, 2.000
     - 0.866 (0.883)
     - 1.117 (1.158)
     - 2.56 (1.90)
     - 3.03 (0.76)
   * - ss_hot
     - 2.000, 2.000
     - 0.789 (0.811)
     - 1.011 (1.046)
     - 2.39 (1.64)
     - 2.51 in E1, 2.53 in S1 (0.82)
   * - ff_cold
     - 2.000, 2.000
     - 0.909 (0.922)
     - 1.178 (1.218)
     - 2.87 (2.21)
     - 4.66 in E1, 4.45 in S1 (0.88)
   * - sf
     - 2.000, 2.000
     - 0.802 (0.819)
     - 1.203 (1.244)
     - 2.87 (2.12)
     - 2.51 (0.61)
   * - fs
     - 2.000, 2.000
     - 0.931 (0.948)
     - 1.032 (1.072)
     - 2.27 (1.69)
     - 3.58 (0.93)

n_error_pct and p_error_pct are below 2e-9% at every corner on both netlists. The ratios equal the hand figure of 2.000 and the diode voltages lie 1% to 4% below theirs, so the comparison holds.

.. list-table:: test_current_mirror, sigma of the ratio error over 40 samples at tt
   :header-rows: 1

   * - Mirror
     - Hand, extracted
     - E1
     - Limit
     - Hand, schematic
     - S2
   * - NMOS
     - 5.6%
     - 6.01%
     - 8.4%
     - 9.1%
     - 9.78%
   * - PMOS
     - 4.4%
     - 6.69%
     - 6.6%
     - 7.2%
     - 7.75%

Two rows are missed on the extracted netlist (E1, E2): pmos_mirror_error_mid at every corner (2.51% to 4.66% against 2.3%) and pmos_mirror_sigma (6.69% against 6.6%). Both misses come from the hand figures, not from the drawn mirror. The output-resistance figures above used BSIM3's form of the DIBL term, VADIBL = (Esat Leff + Vgsteff)/thetaRout, and took the non-saturation factor of Vdsat and VAsat as 1. The BSIM4.5 code that ngspice runs for these models (version = 4.5) has VADIBL = Vgst2Vtm (1 - Abulk Vdsat/(Abulk Vdsat + Vgst2Vtm))/thetaRout, and its non-saturation factor is A2 (A1 = 0), 0.66 for the NFET and 0.5 for the PFET, which gives VAsat = (Esat Leff + Vdsat)/(2/A2 - 1). With these, the PFET at L = 2 um has VADIBL near 37 V (thetaRout = PDIBLC2 = 3.2e-3 after binning), and the hand error at VDD/2 becomes +2.49%, +2.13%, +3.85%, +2.03% and +2.98% (PMOS) and +2.36%, +2.13%, +2.69%, +2.64% and +2.10% (NMOS) at tt, ss_hot, ff_cold, sf and fs, within 20% of E1. The PFET's gm/I is also about 30% above the EKV figure (see test_differential_pair), which puts the PMOS sigma's hand figure near 5.7% and leaves the 40-sample estimate 17% above it, inside its sampling error.

test_differential_pair
----------------------

The PMOS pair has four 4 x 4 um fingers a side (64 um2 each side) with its body at VDD. A 4 uA tail current is fed from VDD into TAIL, INB is held at 1.0 V (the OTA's VREF), and both drains are held at 0.5 V, so each side carries 2 uA at VSD near 1.9 V. The testbench sweeps INA from 0.95 V to 1.05 V in 0.1 mV steps and prints

    offset_mv = 1000 (V(INA) - V(INB)) where I(OUTA) = I(OUTB),  gm_ua_per_v = d(I(OUTA) - I(OUTB))/dV(INA) at that point

Hand figures
~~~~~~~~~~~~

The two sides are identical, so the hand offset is 0 at every corner. Because the PDK varies only the threshold, the offset of one sample is exactly the difference of the two sides' thresholds, so its sigma needs no transconductance: a finger has 12/4 = 3.0 mV, a side of four fingers 1.5 mV, and the pair sqrt(2) x 1.5 = 2.12 mV on the extracted netlist. On the schematic each side is one draw of 3.0 mV, so the pair has 4.24 mV.

Raising INA lowers the current of side A and raises that of side B by the same amount, so the slope of I(OUTA) - I(OUTB) is -gm of one side. With 2 uA a side in moderate inversion:

.. list-table:: Hand figures of the pair at 2 uA a side
   :header-rows: 1

   * - Corner
     - VSB (V)
     - abs(VT) (V)
     - IC
     - VSG (V)
     - gm/I (/V)
     - gm_ua_per_v
   * - tt
     - 0.86
     - 1.246
     - 6.3
     - 1.439
     - 8.2
     - -16.4
   * - ss_hot
     - 0.70
     - 1.065
     - 5.1
     - 1.297
     - 6.6
     - -13.2
   * - ff_cold
     - 1.06
     - 1.377
     - 7.5
     - 1.539
     - 10.0
     - -20.1
   * - sf
     - 0.79
     - 1.310
     - 6.3
     - 1.505
     - 8.1
     - -16.2
   * - fs
     - 0.93
     - 1.182
     - 6.2
     - 1.372
     - 8.3
     - -16.6

The tail sits at 1.0 V + VSG, which is 2.30 V at ss_hot and leaves 0.70 V for the tail current source at VDD = 3.0 V.

Limits
~~~~~~

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Hand figure
     - Limit
     - Allowance
   * - pair_offset
     - pair_offset.offset_mv
     - 0
     - -0.2 mV to +0.2 mV
     - a tenth of the random sigma
   * - pair_offset_sigma
     - sigma of pair_offset.offset_mv, 40 samples
     - 2.12 mV
     - at most 2.7 mV
     - 28%

A missing finger on one side unbalances the currents by 25%, which is an offset of 0.25/(gm/I), about 30 mV, so the systematic row catches any asymmetry of the drawn pair. The OTA's own budget of 2.5 mV holds the pair together with its mirror load and is checked by the neuron's testbenches.

Comparison with the hand figures
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The simulated gm_ua_per_v must be negative and lie within 30% of the hand figure at every corner. Swapped drains or gates turn its sign, and a factor of 2 in the tail current or in the width moves it by 40% or more.

Results
~~~~~~~

.. list-table:: test_differential_pair, corner figures of runs S1 and E1
   :header-rows: 1

   * - Corner
     - offset_mv
     - gm_ua_per_v (hand)
     - vsg_v (hand)
   * - tt
     - 0
     - -21.99 (-16.4)
     - 1.407 (1.439)
   * - ss_hot
     - 0
     - -18.76 (-13.2)
     - 1.271 (1.297)
   * - ff_cold
     - 0
     - -25.50 (-20.1)
     - 1.508 (1.539)
   * - sf
     - 0
     - -21.82 (-16.2)
     - 1.473 (1.505)
   * - fs
     - 0
     - -22.16 (-16.6)
     - 1.341 (1.372)

.. list-table:: test_differential_pair, sigma of offset_mv at tt
   :header-rows: 1

   * - Netlist
     - Hand
     - Simulated
     - Run
   * - extracted, 40 samples
     - 2.12 mV
     - 1.81 mV
     - E1
   * - schematic, 40 samples
     - 4.24 mV
     - 5.18 mV
     - S2
   * - schematic, 200 samples
     - 4.24 mV
     - 4.69 mV
     - S3

Both rows are met on the extracted netlist. The slope has the hand figure's sign at every corner, but its size is 27% to 42% above the hand figure, outside the 30% of the comparison at four corners. The source-gate voltages lie 2% below the hand figures, so the hand threshold is close, and the difference is in gm/I. At tt the simulated VSG (1.407 V) less the hand threshold (1.246 V) is an overdrive of 0.16 V, for which the square law gives gm/I = 2/VOV = 12.4 /V, while the EKV interpolation with BSIM4's subthreshold slope factor (n = 1.55) gives 8.2 /V. The simulation gives 11.0 /V, because BSIM4 divides the strong-inversion current by Abulk (about 1.2 here) and not by n. A factor of 2 or a turned sign would still stand out, but the EKV figure with this n is not a close hand figure for the PFETs.

The schematic sigmas lie 22% (40 samples) and 11% (200 samples) above the hand figure, and the extracted one 15% below it. The threshold also enters the mobility through UA (mobmod = 0), which adds 2 UA/(TOXE (1 + UA E)) = 0.3 /V to the current's sensitivity against 11 /V from gm/I, so the offset of a sample is 1.03 times its threshold difference. With that, the 200-sample figure is 1.5 standard errors above the hand figure.

test_mim_array
--------------

Groups A and B each hold eight 5 x 5 um units of cap_mim_m3_1 on the shared bottom plate BOT. The testbench drives BOT with 1 V of AC at 1 MHz, holds A and B at AC ground through zero-volt sources (all three at VDD/2 for DC), and prints

    cap_a_ff = Im(I(A)) / (2 pi f V),  mismatch_pct = 100 (CA - CB) / ((CA + CB)/2)

The model of one unit is a single capacitor, C = CA (w + dw)(l + dw), with no series resistance and no voltage or temperature coefficient, so the imaginary part of the current is exactly 2 pi f C at any frequency. Capacitance from BOT to the substrate returns through VSS and is not counted in either group.

Hand figures
~~~~~~~~~~~~

.. list-table:: Hand figures of one group of eight units
   :header-rows: 1

   * - Corner
     - Passives
     - CA (fF/um2)
     - dw (um)
     - Unit (fF)
     - Eight units (fF)
     - With wiring, A and B (fF)
     - mismatch_pct
   * - tt, sf, fs
     - nominal
     - 2.00
     - 0.150
     - 53.05
     - 424.4
     - 461.3, 460.2
     - +0.236
   * - ss_hot
     - high
     - 2.23
     - 0.245
     - 61.35
     - 490.8
     - 527.7, 526.6
     - +0.206
   * - ff_cold
     - low
     - 1.78
     - 0.055
     - 45.48
     - 363.9
     - 400.8, 399.7
     - +0.272

The wiring is the capacitance from each group's met4 straps to the met3 bottom plate in the netlist that ``signoff extract signoff/primitives.toml`` writes, 36.92 fF for A and 35.83 fF for B (8.7% of the group). It is the same at every corner, because the extraction is made once. The schematic has no wiring, so its groups are equal and its mismatch is 0.

A unit's relative sigma is 4.7e-3 / 5.15 = 0.091%. On the extracted netlist each unit draws its own number, so a group has 0.091%/sqrt(8) = 0.032% and the difference of two groups 0.046%, diluted to 0.042% by the wiring. On the schematic each group is one draw, so the difference has 0.129%.

Limits
~~~~~~

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Hand figure
     - Limit
     - Allowance
   * - mim_cap_a
     - mim_match.cap_a_ff
     - 363.9 fF (ff_cold, schematic) to 527.7 fF (ss_hot, extracted)
     - 356 fF to 545 fF
     - 2% below, 3% above
   * - mim_cap_b
     - mim_match.cap_b_ff
     - 363.9 fF to 526.6 fF
     - 356 fF to 545 fF
     - 2% below, 3% above
   * - mim_mismatch
     - mim_match.mismatch_pct
     - 0 (schematic) to +0.27% (extracted, ff_cold)
     - -0.5% to +0.5%
     - 0.23%, about 1 fF more of unmatched strap
   * - mim_mismatch_sigma
     - sigma of mim_match.mismatch_pct, 40 samples
     - 0.042%
     - at most 0.06%
     - 43%

The 3% above the top figure leaves room for 17 fF more of strap, about 200 um2 of met4 over met3 at 84 aF/um2. A group with one unit missing is 12% low against the other, which the mismatch row catches at every corner. The mismatch limit holds the difference of the two groups' straps to about 2.3 fF.

Comparison with the hand figures
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The simulated cap_a_ff and cap_b_ff must lie within 2% of the hand figures at every corner, on the schematic and on the extracted netlist. A current read with the wrong sign gives a negative capacitance, and a frequency or a pi left out of the conversion moves the figure by a factor of 2 pi or more.

Results
~~~~~~~

.. list-table:: test_mim_array, hand figures against runs S1 and E1
   :header-rows: 1

   * - Corner
     - Hand, schematic (fF)
     - cap_a_ff, cap_b_ff (S1)
     - Hand, extracted A, B (fF)
     - cap_a_ff, cap_b_ff (E1)
     - mismatch_pct (E1)
   * - tt, sf, fs
     - 424.4
     - 424.36, 424.36
     - 461.3, 460.2
     - 461.28, 460.19
     - 0.236
   * - ss_hot
     - 490.8
     - 490.78, 490.78
     - 527.7, 526.6
     - 527.70, 526.61
     - 0.206
   * - ff_cold
     - 363.9
     - 363.88, 363.88
     - 400.8, 399.7
     - 400.80, 399.71
     - 0.272

The sigma of mismatch_pct over 40 samples at tt is 0.0429% on the extracted netlist (E1, hand 0.042%) and 0.121% on the schematic (S2, hand 0.129%). Every capacitance lies within 0.1% of its hand figure, and all four rows are met on the extracted netlist.
