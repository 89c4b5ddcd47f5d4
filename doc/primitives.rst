Primitives
==========

Dhovel builds analog cells from four primitive families and the single MOS device beneath them. Every device is drawn by Magic's SKY130 generators (for example ``sky130::sky130_fd_pr__nfet_g5v0d10v5_draw``), run in batch with the PDK's magicrc, and cached in build/devices/ under a name that holds its parameters. Everything above the device is placed and wired in Python with klayout.db. Each primitive has an xschem symbol and schematic in xschem/, and a test cell that is signed off by ``signoff run signoff/primitives.toml``.

Sizes are set in the cell schematics only. ``make netlists`` writes the netlist of each test cell and of the neuron's bias, miller_ota and membrane cells with xschem into build/netlist/, and ``make layouts`` (``python -m dhovel.cells build/netlist build/gds``) reads the primitive instances, their nets and their parameters from the test cells' netlists before it draws anything.

Devices
-------

``dhovel.magic.draw(kind, w, l, nf)`` returns a drawn device with its GDS path and the shapes of its terminals on met1 (MOS) or met3 and met4 (MIM). The gate of a MOS device is contacted at the top only, so the space below the diffusion stays free for the source and drain rails. Source and drain contacts alternate from the left, starting with a source.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
     - Meaning
   * - kind
     - nfet, pfet, mim
     - sky130_fd_pr__nfet_g5v0d10v5, sky130_fd_pr__pfet_g5v0d10v5 or sky130_fd_pr__cap_mim_m3_1
   * - w
     - 0.42 to 100 um (MOS), 2 to 30 um (MIM)
     - width of one finger, or of the MIM top plate
   * - l
     - 0.5 to 20 um (MOS), 2 to 30 um (MIM)
     - gate length, or length of the MIM top plate
   * - nf
     - 1 to 64
     - number of fingers (MOS only)
   * - kit_name
     - sky130A
     - the PDK under ``$PDK_ROOT``

A value outside its range, off the 5 nm grid or not a number raises ``DeviceError`` with a message that starts with the parameter's name. A missing PDK, a missing or failing Magic, or a GDS that cannot be read raises ``KitError``. The device is drawn in a scratch folder and moved into the cache only when its GDS and its terminal list are both complete, so a failed run leaves nothing behind.

MOS rows
--------

The mos, current_mirror and differential_pair primitives are rows of nf=1 devices of one size, each on its own diffusion, with the implants drawn across the gaps. Every source and drain contact runs down on met1 to a horizontal met2 rail, and every gate contact runs up to a met2 rail above the row. A reference finger ties its gate to its drain on met1, and a dummy ties its gate to its source and sits on the body rail, so both its terminals are on the body net.

.. list-table:: mos (xschem/mos_n.sym, xschem/mos_p.sym)
   :header-rows: 1

   * - Parameter
     - Default
     - Meaning
   * - W, L
     - 1, 0.5
     - size of one finger in um
   * - fingers
     - 1
     - number of fingers in parallel

.. list-table:: current_mirror (xschem/current_mirror_n.sym, xschem/current_mirror_p.sym)
   :header-rows: 1

   * - Parameter
     - Default
     - Meaning
   * - W, L
     - 2, 2
     - size of one finger in um
   * - fingers
     - 2
     - fingers of the reference, 1 to 16, and even where the ratio is odd
   * - ratio
     - 2
     - output fingers per reference finger, 1 to 16
   * - dummies
     - 1
     - dummy fingers at each end of the row, 0 to 4

The reference fingers are spread evenly among the output fingers and the order is mirrored about the row's centre, so both devices share one centroid (for 2 and 4 fingers the row reads D O R O O R O D). A row can be mirrored only where at least one of the two counts is even. Two odd counts have no common centroid in one row, so an odd number of fingers with an odd ratio (for example fingers = 1 with ratio = 1, or fingers = 3 with ratio = 5) is refused with a ValueError that says so. Use an even number of fingers instead, for example fingers = 2 for a 1:1 mirror, which reads O R R O.

.. list-table:: differential_pair (xschem/differential_pair_n.sym, xschem/differential_pair_p.sym)
   :header-rows: 1

   * - Parameter
     - Default
     - Meaning
   * - W, L
     - 4, 4
     - size of one finger in um
   * - fingers
     - 4
     - fingers of each side, an even number from 2 to 16
   * - dummies
     - 1
     - dummy fingers at each end of the row, 0 to 4

The fingers are placed ABBA, repeated, so the two sides share one centroid (four fingers a side read D A B B A A B B A D). Both sides share the source net S.

The pair is wired so that both sides see the same neighbours. Every second active finger is mirrored, so each drain contact faces its own source on one side and the other side's drain on the other, and each dummy shows its outer contact to the row's end. Below the row the rails run S, DA, DB, S and then the body rail B, so each drain rail lies between a source rail and the other drain. Above the row the gate rails are shielded by source rails (S, GA, S, GB, S), which are tied down to the first source rail by a met1 strap at each end of the row. The columns of both drains are drawn down to the farther drain rail and those of both gates up to the farther gate rail, so every drain column crosses the other drain's rail and every gate column the other gate's rail. The drawing is mirror-symmetric about the centre of the row. When B is the same net as S, no separate body rail is drawn.

A row without dummies needs its own schematic, because the dummy device of the primitive schematic would then have mult = 0, and the PDK's mismatch term divides by mult (ngspice stops with "delvto = -nan"). Each mirror and pair has a second schematic without the dummy device, for example xschem/current_mirror_n_no_dummies.sch, and an instance with no dummies names it beside its size (``dummies=0 schematic=current_mirror_n_no_dummies.sch``). xschem then writes the subcircuit current_mirror_n_no_dummies, which the layout generator reads as current_mirror_n with dummies = 0. xschem 3.4.7 cannot pick the schematic from the value of dummies by itself, so xschem/netlist.sh refuses an instance with dummies = 0 on the schematic with the dummy, or with dummies of 1 or more on the schematic without it, and the netlist reader refuses both as well.

.. list-table:: Pins of the MOS primitives
   :header-rows: 1

   * - Primitive
     - Pins
   * - mos_n, mos_p
     - D, G, S, B
   * - current_mirror_n, current_mirror_p
     - IN (drain and gate of the reference), OUT, S, B
   * - differential_pair_n, differential_pair_p
     - DA, DB (drains), GA, GB (gates), S, B

MIM array
---------

The mim_array primitive places cap_mim_m3_1 units in columns of two groups, A B B A, with a ring of dummy units around them. All units share one met3 bottom plate (BOT). The right half of the array, units included, is drawn as the mirror image of the left half, so the column order must have an even count. The top plates of each column are strapped on met4 in the channel on the column's outer side, the left in the left half and the right in the right half. Group A's bus runs above the array and group B's below, so the straps never cross, and both buses span the outermost straps, so each group carries the same met4. Each dummy has its top plate strapped to the bottom plate.

.. list-table:: mim_array (xschem/mim_array.sym)
   :header-rows: 1

   * - Parameter
     - Default
     - Meaning
   * - W, L
     - 5, 5
     - top plate of one unit in um, 2 to 30
   * - rows
     - 4
     - rows of active units, 1 to 32, so each group has 2 x rows units

With rows = 4 the array holds 8 units in each group and 20 dummies. The pins are A, B and BOT.

Guard rings
-----------

A guard ring is a closed tap ring around a box, with licon, li1, mcon and met1 all the way round and the contacts kept off the corner squares. A ptap ring is a p+ tap in the substrate. An nwell ring is an n+ tap inside an n-well that also fills the box it encloses, so the PMOS devices inside share the ring's well and its net. The ring is 0.29 um wide by default and at most 5 um. Magic's rule LU.2 needs a p+ tap within 15 um of every n+ diffusion, and every test cell keeps its devices inside a ptap ring for that reason. The symbols xschem/guard_ring_p.sym and xschem/guard_ring_n.sym have one pin, TIE, and no device.

A ring can be tied to any net. The layout generator reads the net on the TIE pin of each ring instance from the test cell's netlist and labels the ring's met1 with it. A source or body rail inside the ring that carries the same net is tied to the ring with via1 where it crosses the ring's sides. The committed test cells tie their ptap rings to VSS and their nwell rings to VDD. A PMOS pair with its body on its common source, as the OTA's input pair will have, takes an nwell ring whose TIE is on the source net (for example ``x4 TAIL guard_ring_n`` with the pair's S and B pins both on TAIL). A test cell fails with NetlistError when its netlist has no ring instance of a kind that its layout draws, has two of one kind, or has a primitive instance that its layout does not draw.

Test cells
----------

Each test cell is covered by the thick-oxide marker, holds its devices inside a ptap ring, and has every port labelled on metal in the top cell. Source and body rails that carry a ring's net are tied to that ring with vias where they cross it.

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports
     - Contents
   * - test_guard_ring
     - VDD, VSS, NG, ND, NS, PG, PD, PS
     - an NMOS of 2 um / 0.5 um (the reset-switch candidate) in the ptap ring, and a PMOS of 4 um / 0.5 um in an nwell ring
   * - test_current_mirror
     - VDD, VSS, NIN, NOUT, PIN, POUT
     - an NMOS 1:2 mirror of 2 um / 2 um fingers and a PMOS 1:2 mirror of 2 um / 6 um fingers in an nwell ring, each with two reference and four output fingers and a dummy at each end
   * - test_differential_pair
     - VDD, VSS, INA, INB, OUTA, OUTB, TAIL
     - a PMOS pair of four 4 um / 4 um fingers a side (64 um2 each side) in an nwell ring
   * - test_mim_array
     - VSS, A, B, BOT
     - two groups of eight 5 um x 5 um units with 20 dummies

.. figure:: img/test_guard_ring.png

   test_guard_ring, drawn by ``make layouts`` and rendered with ``klayout -zz -r doc/render.py``. The thick-oxide marker is hidden.

.. figure:: img/test_current_mirror.png

   test_current_mirror: the NMOS mirror below, the PMOS mirror in its nwell ring above.

.. figure:: img/test_differential_pair.png

   test_differential_pair.

.. figure:: img/test_mim_array.png

   test_mim_array: group A strapped up to its bus, group B down to its bus, the right half the mirror image of the left.

To render a picture again, run ``klayout -zz -r doc/render.py -rd gds=build/gds/CELL.gds -rd png=doc/img/CELL.png``.

Hand calculations and results
-----------------------------

Each test cell is measured by one testbench in benches/, and each of its binding rows in signoff/primitives.toml is a hand figure of this section with a stated allowance. The hand figures are worked from the PDK's model files under ``$PDK_ROOT/sky130A/libs.tech/combined/`` and, where the drawn layout matters, from the netlist that ``signoff extract signoff/primitives.toml`` writes. They were first written before the testbenches were run. The PMOS mirror figures and the pair's transconductance were worked again in BSIM4.5's own form after the first runs, as recorded in their sections, and the simulated figures are set beside the hand figures in the results of each section.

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
   * - benches/pair_step.sp
     - test_differential_pair
     - q_a_fc, q_b_fc, step_charge_fc, tail_step_v
   * - benches/mim_match.sp
     - test_mim_array
     - cap_a_ff, cap_b_ff, mismatch_pct

You can run any testbench alone with ``signoff sim signoff/primitives.toml BENCH``. Add ``--schematic`` to simulate the xschem netlists in place of the extracted layouts, ``--corner tt`` to pick a corner, and ``--samples 40`` to set the number of mismatch samples.

PDK facts
~~~~~~~~~

The thick-oxide devices are BSIM4 models (version 4.5) binned in length and width. Every hand figure takes the parameters of the bin that holds the drawn size, with the length and width terms of the binning applied (binunit = 2, so Leff and Weff are in metres). The parameters are given at 30 C (tnom).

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
     - 2 x 6
     - phv_model.30
     - 5.909, 1.975
     - 0.978
     - 196
     - 11.75
     - 1.77
   * - pfet_g5v0d10v5
     - 4 x 4
     - phv_model.23
     - 3.909, 3.975
     - 0.993
     - 211
     - 11.75
     - 1.78

The slope factor is BSIM4's n = 1 + NFACTOR (eps_Si/Xdep)/Cox + CIT/Cox at zero body bias, with NDEP = 1.7e17 cm-3. The NFET's negative CIT (-8e-4 F/m2) makes its n close to 1.1, which is lower than the body-effect figure of about 1.45 that K1 alone would give.

The process corners move only DELVTO and the drawn-to-effective offsets, because the corner lines for mobility, saturation velocity and oxide thickness are commented out in the device subcircuits. DELVTO is the corner's sw_vth0 times a size factor written in the subcircuit, (0.10 x 8/l + 0.90)(0.045 x 7/w + 0.955)(1.0007 - 0.0007 x 56/(l w)) for the NFET and (0.011 x 8/l + 0.989)(1.012 - 0.012 x 7/w)(0.997 + 0.003 x 56/(w l)) for the PFET. The factor is 2.67 for the 2 x 0.5 um NFET, so a corner shift of 20 mV becomes 53 mV there, and 0.984 for the 2 x 6 um PFET.

.. list-table:: Corner shifts of the thick-oxide devices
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

Temperature lowers the threshold by (KT1 + KT2 Vbs)(T/Tnom - 1), with a binned KT1 of -0.35 V (2 x 0.5 um NFET) and -0.57 to -0.60 V (PFETs), so by about 0.10 V and 0.18 V at 125 C. Mobility falls as (T/Tnom)^UTE with a binned UTE of -1.27 to -1.56, a factor of 0.65 to 0.71 at 125 C.

Mismatch
^^^^^^^^

The mismatch sections (tt_mm) add AGAUSS(0, 1, 1) x sw_mm_vth0 / sqrt(l w mult) to DELVTO, with sw_mm_vth0 = 8.2e-3 V um for nfet_g5v0d10v5 and 1.2e-2 V um for pfet_g5v0d10v5. These are the 8.2 mV um and 12 mV um of the architecture. Only the threshold varies, so the current mismatch of a pair of devices is the threshold mismatch times the current's sensitivity to the threshold, which is gm/I plus a small mobility term. The capacitance of one MIM instance is multiplied by 1 + AGAUSS x 4.7e-3 / sqrt(wc lc mult), with wc and lc the plate sides plus sw_cap_mim_dw in um.

Each instance line draws one number. The xschem netlists are written with ``top_is_subckt`` set, so every MOS group is one line that carries ``mult`` and ``m`` equal to its number of fingers, and its single number has the sigma of the whole group, sw_mm_vth0 / sqrt(l w fingers). The netlist that ``signoff extract`` writes has one line for each drawn finger (for example eight lines of ``w=4 l=4`` for the pair's two sides), and the fingers of a group average to the same sigma. For MOS devices the schematic and the extracted netlist therefore have the same sigma, although they draw different samples.

The MIM array is the exception. The kit's cap_mim_m3_1 xschem symbol writes ``MF`` and ``m`` but no ``mult``, so a group of units is one draw with the sigma of a single unit, and the schematic's MIM mismatch is sqrt(units) too large (sqrt(8) for test_mim_array). The extracted netlist has one line per unit, and the rows are judged on it.

A sigma estimated from 40 samples has a relative standard error of 1/sqrt(2 x 39) = 11.3%. The sigma limits allow about 2.5 standard errors (28%) or more above the hand figure, so that a design that meets its hand figure fails on fewer than one draw in a hundred.

Simulation runs
~~~~~~~~~~~~~~~

The figures of the results tables come from these runs on the layouts in build/gds and the netlists in build/netlist. The option ``-j 3`` only sets the cores used.

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - Netlists
   * - E1
     - ``signoff run signoff/primitives.toml -j 3``
     - extracted, five corners and 40 mismatch samples at tt (SIGNOFF PASS, 16 of 16 spec items met)
   * - E2
     - ``signoff run signoff/primitives.toml -j 3``
     - extracted, the drawings of this guide, five corners and 40 mismatch samples at tt (SIGNOFF PASS, 17 of 17 spec items met, 2 of 2 faults caught)
   * - S1
     - ``signoff sim signoff/primitives.toml mirror_ratio pair_offset mim_match --schematic -j 3``
     - xschem, five corners and the rows' 40 mismatch samples at tt
   * - S2
     - ``signoff sim signoff/primitives.toml mirror_ratio pair_offset mim_match --schematic --samples 40 -j 3``
     - xschem, five corners and 40 mismatch samples at tt
   * - S3
     - ``signoff sim signoff/primitives.toml pair_offset --schematic --corner tt --samples 200 -j 3``
     - xschem, 200 mismatch samples at tt
   * - S4
     - ``signoff sim signoff/primitives.toml guard_ring_switch --schematic -j 3``
     - xschem, five corners

E1 was run on the earlier drawings, in which the pair had one-sided rails and the MIM straps repeated by translation. E2 gives the same figures as E1 for test_guard_ring, test_current_mirror and every figure of benches/pair_offset.sp, sigma included, so the results of those cells cite E1. S1 runs the 40 samples that the sigma rows ask for, so S1 and S2 printed the same figures. Both exit 1, because the row mim_mismatch_sigma is missed on the schematic for the reason given in Mismatch. The corner figures of S1 and E1 agree to within 0.1% for the mirrors and the pair. The MIM figures differ by the extracted wiring. The on-resistances of S4 equal those of E1, because the primitive schematics set nrd and nrs to the kit's default of 0.14/W squares, which is what the extracted netlist leaves them at.

test_guard_ring
~~~~~~~~~~~~~~~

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
^^^^^^^^^^^^^

At 10 mV the device is deep in triode, so

    Ron = Leff / (Weff ueff Cox (VGS - VT)) + Rds + Rext

The threshold takes BSIM4's body effect, K1 (sqrt(phis + VSB) - sqrt(phis)) + K2 VSB with phis = 0.82 V, the temperature term above and DELVTO. The PFET adds its short-channel term -DVT0 theta (Vbi - phis), about -0.15 V at L = 0.5 um. The mobility is U0 (T/Tnom)^UTE / (1 + (UA + UC Vbs) E + UB E^2) with E = ((VGS - VT) + 2 VT)/TOXE (mobmod = 0). Rds = RDSW (1/(1 + PRWG (VGS - VT)) + PRWB (sqrt(phis + VSB) - sqrt(phis))) / Weff[um] is the bias-dependent resistance of rdsmod = 0, and Rext = 2 (0.14/w) RSH is the diffusion resistance that the subcircuit sets through its default nrd and nrs (RSH = 89.1/w + 443.5 Ohm for the NFET and 361/w + 1489 Ohm for the PFET).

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

The PFET's mobility is degraded by a large UA (2.4e-9 m/V), so ueff is 0.6 of U0, and its overdrive is small because the source sits 1.3 V below its body at tt. The PMOS therefore has 2.6 times the NMOS's resistance at tt for twice its width.

Off leakage
^^^^^^^^^^^

With the gate at 0 V and the source at 1.0 V, the channel is 2 V below threshold and contributes nothing measurable, and GIDL at 1.2 V (VDS - VGS - EGIDL) is below 1e-25 A. The drain current is the drain junction's reverse saturation current, JSS AD + JSWS (PD - Weff) (permod = 1), with JSS = 3.75e-4 A/m2 and JSWS = 5.84e-11 A/m at 30 C, scaled by exp((Eg(Tnom)/vt(Tnom) - Eg(T)/vt(T) + XTIS ln(T/Tnom))/NJS) with XTIS = 0.76 and NJS = 1.077. That factor is 3.3e4 at 125 C. The drain is AD = 0.58 um2 and PD = 4.58 um on both netlists, so the leakage is 7.2 pA (area) plus 5.0 pA (sidewall), 12.1 pA at ss_hot, and 2.4e-4 pA at 27 C. The testbench sets gmin to 1e-15 S because ngspice adds gmin across every junction, which at the default 1e-12 S would read 2 pA at 2 V. The 2 fA that gmin carries at 2 V is the larger part of the figure below 1 pA.

Limits
^^^^^^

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

The NMOS limit is the neuron's reset budget. Phase A lasts 30 ns and Ron C must be at most a seventh of it with C = 1 pF, so Ron is at most 4.29 kOhm at ss_hot, and the same bound holds at every corner. The 35% of the PMOS covers the error of a threshold built from seven terms (each 50 mV of threshold error is 7% of Ron at ss_hot) and of the mobility degradation. The leakage limit is 1% of the neuron's smallest input current (2 nA), because both switches put a junction on the summing node. The 65% above the hand figure covers a larger drain drawn later and the spread of the junction's temperature law.

Comparison with the hand figures
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The simulated ron_n_kohm must lie within 30% of the hand figure at every corner. A drain current taken with the wrong sign gives a negative resistance, and a switch of half or twice its width moves Ron by close to a factor of 2, so either would be seen.

Results
^^^^^^^

.. list-table:: test_guard_ring, hand figures against runs E1 and S4
   :header-rows: 1

   * - Corner
     - ron_n_kohm hand
     - ron_n_kohm E1, S4
     - ron_p_kohm hand
     - ron_p_kohm E1, S4
     - ioff_n_pa hand
     - ioff_n_pa E1, S4
   * - tt
     - 1.60
     - 1.678, 1.678
     - 4.15
     - 4.335, 4.335
     - 0.0022
     - 0.0022, 0.0022
   * - ss_hot
     - 2.93
     - 3.093, 3.093
     - 4.98
     - 5.031, 5.031
     - 12.1
     - 12.12, 12.12
   * - ff_cold
     - 1.01
     - 1.059, 1.059
     - 3.40
     - 3.696, 3.696
     - 0.002
     - 0.0020, 0.0020
   * - sf
     - 1.48
     - 1.550, 1.550
     - 4.77
     - 5.007, 5.007
     - 0.0022
     - 0.0022, 0.0022
   * - fs
     - 1.74
     - 1.834, 1.834
     - 3.66
     - 3.819, 3.819
     - 0.0022
     - 0.0022, 0.0022

Every ron_n_kohm lies 5% to 6% above its hand figure on both netlists, inside the 30% of the comparison, and all three rows are met at every corner on both netlists.

test_current_mirror
~~~~~~~~~~~~~~~~~~~

The NMOS mirror has 2 um / 2 um fingers and the PMOS mirror 2 um / 6 um fingers, each with two reference and four output fingers. Both 1:2 mirrors are fed 1 uA into the diode. The output is held by a controlled source at the diode's own voltage, so both devices see the same VDS, and then at the fixed voltage VDD/2. The testbench steps a selector source from 0 to 1 to switch between the two, and prints

    n_ratio = I(NOUT) / I(NIN),  n_error_pct = 100 (n_ratio / 2 - 1)

and the same for the PMOS, with n_error_mid_pct and p_error_mid_pct at VDD/2.

Systematic error
^^^^^^^^^^^^^^^^

With equal VDS, equal size and no mismatch the output is exactly twice the input, so the hand error is 0 at every corner, and the ratio is 2.000. The drain junctions add at most 50 pA at 125 C against 2 uA, which is 0.003%.

Operating point and output at VDD/2
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Each reference finger carries 0.5 uA. The NMOS diode voltage is the EKV interpolation, with the specific current Ispec = 2 n ueff Cox (W/L) UT^2, the inversion coefficient IC = I / Ispec and VGS = VT + 2 n UT ln(exp(sqrt(IC)) - 1).

For the PMOS the EKV interpolation with the subthreshold slope factor is a poor guide, because the PFET's n (1.77) is far from its bulk-charge factor Abulk (1.33), and BSIM4 divides the strong-inversion current by Abulk and not by n. The PMOS figures therefore take BSIM4's strong-inversion current,

    I = ueff Cox (Weff/Leff) Vgsteff (Vgsteff + 2 vt) / (2 Abulk)

with ueff = U0 (T/Tnom)^UTE / (1 + UA E + UB E^2) and E = (Vgsteff + 2 abs(VT))/TOXE, solved for Vgsteff. The threshold is abs(VT) = abs(VTH0) - DELVTO + K3 TOXE phis/Weff + KT1 (T/Tnom - 1), with the narrow-width term at -11 mV and KT1 = -0.573 V for this bin. VSG is taken as abs(VT) + Vgsteff. BSIM4's smoothing function puts Vgsteff slightly below VSG - abs(VT), so this VSG reads up to 2% low.

At VDD/2 the output VDS exceeds the diode's, and the output current rises through DIBL and channel-length modulation. In the BSIM4.5 code that ngspice runs for these models, the current above Vdsat is

    Ids = Idsat (1 + (VDS - Vdsat)/VADIBL) (1 + ln(1 + Cclm (VDS - Vdsat)/VAsat) / Cclm)

    Vdsat = EsatL Vgst2 / (Abulk EsatL + Vgst2),  Vgst2 = Vgsteff + 2 vt,  EsatL = 2 VSAT Leff / ueff

    VAsat = (EsatL + Vdsat) / (2/A2 - 1),  VADIBL = P Vgst2^2 / ((Vgst2 + Abulk Vdsat) thetaRout)

    Cclm = F P (Leff + Vdsat/Esat) / (PCLM litl),  P = 1 + PVAG Vgsteff/EsatL,  F = 1 / (1 + FPROUT sqrt(Leff)/Vgst2)

with litl = sqrt(3 XJ TOXE) = 72.7 nm. A1 = 0 in both devices, so the saturation factor is A2 (0.66 for the NFET and 0.5 for the PFET) and VAsat is a third of EsatL + Vdsat for the PFET. The PFET has PVAG = 0 and FPROUT = 0, so P = F = 1, and at L = 6 um its thetaRout is PDIBLC2 = 2.48e-3 after binning, with PCLM = 0.338. The error at VDD/2 is the ratio of these factors at VDD/2 and at the diode voltage, less 1. Impact ionization and SCBE add less than 1e-4% here.

.. list-table:: Hand figures of the PMOS mirror (phv_model.30, 0.5 uA a finger)
   :header-rows: 1

   * - Corner
     - abs(VT) (V)
     - Vgsteff (V)
     - VSG (V)
     - ueff (cm2/Vs)
     - VAsat (V)
     - VADIBL (V)
     - Error at VDD/2
   * - tt
     - 0.972
     - 0.294
     - 1.266
     - 134
     - 47
     - 70
     - +0.66%
   * - ss_hot
     - 0.826
     - 0.356
     - 1.182
     - 92
     - 23
     - 86
     - +0.49%
   * - ff_cold
     - 1.060
     - 0.245
     - 1.305
     - 190
     - 48
     - 58
     - +0.97%
   * - sf
     - 1.051
     - 0.297
     - 1.348
     - 131
     - 48
     - 71
     - +0.51%
   * - fs
     - 0.894
     - 0.290
     - 1.183
     - 137
     - 46
     - 69
     - +0.81%

DIBL gives about four fifths of the PMOS error and channel-length modulation the rest (0.54% and 0.11% at tt).

.. list-table:: Hand figures of the NMOS mirror (nhv_model.38, 0.5 uA a finger)
   :header-rows: 1

   * - Corner
     - IC
     - VGS (V)
     - Error at VDD/2
   * - tt
     - 2.5
     - 0.883
     - +2.36%
   * - ss_hot
     - 2.3
     - 0.811
     - +2.13%
   * - ff_cold
     - 2.7
     - 0.922
     - +2.69%
   * - sf
     - 2.5
     - 0.819
     - +2.64%
   * - fs
     - 2.6
     - 0.948
     - +2.10%

The NMOS errors take the same expressions with the NFET's own parameters, and come mostly from channel-length modulation, because its VADIBL is above 250 V. The error is positive at every corner because the output always sits at a larger VDS than the diode (for the PMOS, a larger VSD).

Mismatch
^^^^^^^^

The ratio error of one sample is S (VT,ref - VT,out), where S is the current's sensitivity to the threshold. For the PMOS, S = gm/I + 2 (UA + 2 UB E)/(TOXE (1 + UA E + UB E^2)), because the threshold enters E twice, and gm/I = 1/Vgsteff + 1/(Vgsteff + 2 vt) - (UA + 2 UB E)/(TOXE (1 + UA E + UB E^2)). At tt this gives gm/I = 6.16 /V and S = 6.45 /V. For the NMOS, S is the EKV figure gm/I = 2 / (n UT (1 + sqrt(1 + 4 IC))) = 15.7 /V. A 2 x 2 um NMOS finger has a threshold sigma of 8.2/2 = 4.1 mV, and a 2 x 6 um PMOS finger 12/sqrt(12) = 3.46 mV. The schematic and the extracted netlist have the same sigma (see Mismatch in PDK facts).

.. list-table:: Sigma of the ratio error at tt
   :header-rows: 1

   * - Mirror
     - Reference (2 fingers), output (4 fingers), difference
     - S (/V)
     - Sigma
   * - NMOS
     - 2.90 mV, 2.05 mV, 3.55 mV
     - 15.7
     - 5.6%
   * - PMOS
     - 2.45 mV, 1.73 mV, 3.00 mV
     - 6.45
     - 1.93%

Limits
^^^^^^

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
     - +2.10% to +2.69%
     - 0 to 3.5%
     - 30% above the worst corner
   * - pmos_mirror_error_mid
     - mirror_ratio.p_error_mid_pct
     - +0.49% to +0.97%
     - 0 to 1.26%
     - 30% above the worst corner
   * - nmos_mirror_sigma
     - sigma of mirror_ratio.n_error_pct, 40 samples
     - 5.6%
     - at most 8.4%
     - 50%
   * - pmos_mirror_sigma
     - sigma of mirror_ratio.p_error_pct, 40 samples
     - 1.93%
     - at most 2.6%
     - 35%

The matched rows catch a wrong finger count or a swapped pin, each of which moves the ratio by 25% or more, and the 0.2% allows the DC solver's tolerance (the testbench sets reltol to 1e-6). The rows at VDD/2 allow 30% above the worst corner of the hand figures, the tolerance of the comparison below, and their lower bound of 0 holds the sign. A mirror with half the output resistance doubles its error at VDD/2 and fails both rows: the PMOS would read 1.30% at tt and 1.95% at ff_cold against at most 1.26%, and the NMOS 5.1% at tt and 5.7% at ff_cold against at most 3.5%. The PMOS sigma row allows 35% above its hand figure, 2.5 standard errors of a 40-sample estimate (28%) and 5% for the sensitivity S. A mirror with twice the mismatch reads about 3.6% and fails it. The NMOS sigma row allows 50%, from the first hand figure's margin for gm/I, and a doubled mismatch (11.2%) fails it too.

These three rows were first written for the 2 um / 2 um PMOS drawing, at 2.5 times the worst corner at VDD/2 and 1.5 times the first sigma figures, and then allowed 0 to 5.5%, 0 to 2.3% and 6.6%. After the PMOS mirror was redrawn at 6 um they passed a mirror with twice the mismatch or half the output resistance, so they were tightened to the hand figures of the 6 um drawing.

Comparison with the hand figures
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The simulated n_ratio and p_ratio must lie within 2% of 2.000 at every corner. A swapped reference and output gives 0.5, a doubled reference gives 1.0, and a current read with the wrong sign gives -2.0. The diode voltages n_vgs_v and p_vsg_v must lie within 10% of the hand figures above, which confirms that the reference current is 1 uA and not a multiple of it. The errors at VDD/2, n_error_mid_pct and p_error_mid_pct, must be positive and lie within 30% of the hand figures at every corner, so that a factor of 2 in the output resistance or a turned sign would be seen.

Results
^^^^^^^

.. list-table:: test_current_mirror, corner figures of run E1 (hand figures in parentheses)
   :header-rows: 1

   * - Corner
     - n_ratio, p_ratio
     - n_vgs_v
     - p_vsg_v
     - n_error_mid_pct
     - p_error_mid_pct
   * - tt
     - 2.000, 2.000
     - 0.866 (0.883)
     - 1.274 (1.266)
     - 2.56 (2.36)
     - 0.648 (0.66)
   * - ss_hot
     - 2.000, 2.000
     - 0.789 (0.811)
     - 1.204 (1.182)
     - 2.39 (2.13)
     - 0.455 (0.49)
   * - ff_cold
     - 2.000, 2.000
     - 0.909 (0.922)
     - 1.307 (1.305)
     - 2.87 (2.69)
     - 0.977 (0.97)
   * - sf
     - 2.000, 2.000
     - 0.802 (0.819)
     - 1.356 (1.348)
     - 2.87 (2.64)
     - 0.498 (0.51)
   * - fs
     - 2.000, 2.000
     - 0.931 (0.948)
     - 1.192 (1.183)
     - 2.27 (2.10)
     - 0.803 (0.81)

n_error_pct and p_error_pct are below 1e-9% at every corner on both netlists, and S1 gives the figures of E1 to within 0.1%. The ratios equal the hand figure of 2.000, the diode voltages lie within 3% of theirs, and the errors at VDD/2 lie within 13% of theirs with the right sign, so the comparison holds.

.. list-table:: test_current_mirror, sigma of the ratio error over 40 samples at tt
   :header-rows: 1

   * - Mirror
     - Hand
     - E1 (extracted)
     - S1, S2 (schematic)
     - Limit
   * - NMOS
     - 5.6%
     - 5.84%
     - 5.95%
     - 8.4%
   * - PMOS
     - 1.93%
     - 1.81%
     - 1.60%
     - 6.6%

All six rows are met in E1. The PMOS schematic sigma lies 17% below the hand figure, 1.5 standard errors of a 40-sample estimate.

First drawing of the PMOS mirror
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The PMOS mirror was first drawn with 2 um / 2 um fingers, like the NMOS, and its rows were written from hand figures for that size (an error at VDD/2 of +0.61% to +0.93% and a sigma of 4.4%). In ``signoff run signoff/primitives.toml --only spec -j 3`` on that layout, pmos_mirror_error_mid read 2.51% to 4.66% against at most 2.3%, and pmos_mirror_sigma read 6.69% against at most 6.6%. Both misses came from the hand calculation. It took BSIM3's form of the DIBL term with the saturation factor as 1, while BSIM4.5 takes A2 = 0.5 for this PFET, and at L = 2 um (phv_model.31, thetaRout = 3.2e-3) that puts VADIBL between 25 V and 39 V across the corners and the error at VDD/2 between 2.3% and 3.6%. Its EKV interpolation also understated the PFET's gm/I by about 30% (8.2 /V by hand in the pair against 11.0 /V from gm_ua_per_v in run E1), which put the sigma near 6.2% rather than 4.4%.

The limits stayed as first written. The PMOS mirror was redrawn with 2 um / 6 um fingers, which places it inside the 4 to 8 um bin rather than on the 2 um bin edge. The longer channel raises the output resistance, and the larger gate area lowers the threshold mismatch. The NMOS mirror stays at 2 um / 2 um.

test_differential_pair
~~~~~~~~~~~~~~~~~~~~~~

The PMOS pair has four 4 x 4 um fingers a side (64 um2 each side) with its body at VDD. A 4 uA tail current is fed from VDD into TAIL, INB is held at 1.0 V (the OTA's VREF), and both drains are held at 0.5 V, so each side carries 2 uA at VSD near 1.9 V. The testbench sweeps INA from 0.95 V to 1.05 V in 0.1 mV steps and prints

    offset_mv = 1000 (V(INA) - V(INB)) where I(OUTA) = I(OUTB),  gm_ua_per_v = d(I(OUTA) - I(OUTB))/dV(INA) at that point

Hand figures
^^^^^^^^^^^^

The two sides are identical, so the hand offset is 0 at every corner. Because the PDK varies only the threshold, the offset of one sample is close to the difference of the two sides' thresholds, so its sigma needs no transconductance. A finger has 12/4 = 3.0 mV, a side of four fingers 1.5 mV, and the pair sqrt(2) x 1.5 = 2.12 mV, on the schematic and on the extracted netlist alike.

Raising INA lowers the current of side A and raises that of side B by the same amount, so the slope of I(OUTA) - I(OUTB) is -gm of one side. The figures below take BSIM4's strong-inversion current and gm/I, as for the PMOS mirror, with 2 uA a side (0.5 uA a finger), phv_model.23 and the body effect of the source below VDD.

.. list-table:: Hand figures of the pair at 2 uA a side
   :header-rows: 1

   * - Corner
     - VSB (V)
     - abs(VT) (V)
     - Vgsteff (V)
     - VSG (V)
     - gm/I (/V)
     - gm_ua_per_v
   * - tt
     - 0.89
     - 1.254
     - 0.151
     - 1.405
     - 11.4
     - -22.8
   * - ss_hot
     - 0.74
     - 1.075
     - 0.181
     - 1.256
     - 9.4
     - -18.8
   * - ff_cold
     - 1.09
     - 1.383
     - 0.128
     - 1.511
     - 13.6
     - -27.3
   * - sf
     - 0.83
     - 1.318
     - 0.153
     - 1.471
     - 11.3
     - -22.5
   * - fs
     - 0.96
     - 1.190
     - 0.149
     - 1.339
     - 11.5
     - -23.0

The gm figures first written here came from the EKV interpolation with the PFET's slope factor (n = 1.55), -13.2 to -20.1 uA/V, and lay 27% to 42% below the simulation, outside the 30% of the comparison at four corners. The figures above replace them. The tail sits at 1.0 V + VSG, which is 2.26 V at ss_hot and leaves 0.74 V for the tail current source at VDD = 3.0 V.

Limits
^^^^^^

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
   * - pair_step_charge
     - pair_step.step_charge_fc
     - 0 (matched drawing), 0.0042 fC (extracted)
     - -0.1 fC to +0.1 fC
     - 0.25 fF of unmatched coupling to TAIL, see Common-mode step

A missing finger on one side unbalances the currents by 25%, which is an offset of 0.25/(gm/I), about 22 mV, so the systematic row catches any asymmetry of the drawn pair. The OTA's own budget of 2.5 mV holds the pair together with its mirror load and is checked by the neuron's testbenches.

Comparison with the hand figures
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The simulated gm_ua_per_v must be negative and lie within 30% of the hand figure at every corner. Swapped drains or gates turn its sign, and a factor of 2 in the tail current or in the width moves it by 40% or more.

Results
^^^^^^^

.. list-table:: test_differential_pair, corner figures of run E1 (hand figures in parentheses)
   :header-rows: 1

   * - Corner
     - offset_mv
     - gm_ua_per_v
     - vsg_v
   * - tt
     - 0
     - -21.99 (-22.8)
     - 1.407 (1.405)
   * - ss_hot
     - 0
     - -18.76 (-18.8)
     - 1.271 (1.256)
   * - ff_cold
     - 0
     - -25.50 (-27.3)
     - 1.508 (1.511)
   * - sf
     - 0
     - -21.82 (-22.5)
     - 1.473 (1.471)
   * - fs
     - 0
     - -22.16 (-23.0)
     - 1.341 (1.339)

S1 gives the figures of E1 to within 0.1%. The slope has the hand figure's sign at every corner and its size lies 0% to 7% below the hand figure, inside the 30% of the comparison, and the source-gate voltages lie within 1.2% of the hand figures.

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
     - 2.12 mV
     - 2.59 mV
     - S1, S2
   * - schematic, 200 samples
     - 2.12 mV
     - 2.34 mV
     - S3

Both rows are met in E1. The threshold also enters the mobility through UA (mobmod = 0), which adds 0.3 /V to the current's sensitivity against 11.4 /V from gm/I, so the offset of a sample is 1.03 times its threshold difference, or 2.18 mV in sigma. The 200-sample figure is 1.5 standard errors above that, the schematic 40-sample figure 1.7 above and the extracted one 1.5 below. Note that the schematic's 40-sample figure lies 4% below the limit, which is judged on the extracted netlist only.

Common-mode step
^^^^^^^^^^^^^^^^

In the OTA the tail node follows the inputs at every reset, so any coupling that one drain has to a moving net and the other lacks turns into differential charge at the first stage's output. The DC testbench cannot see it, because its drains are held by sources and nothing moves. benches/pair_step.sp therefore steps both gates together from 1.0 V to 1.5 V in 1 ns, with the 4 uA tail current source and the drains held at 0.5 V, integrates each drain's current less its settled value from 90 ns to 2 us, and prints

    q_a_fc, q_b_fc = charge of OUTA and OUTB in fC,  step_charge_fc = q_a_fc - q_b_fc,  tail_step_v = swing of TAIL

The tail rises by only 0.396 V at tt, because the body sits at VDD and the falling VSB lowers the threshold as the source rises (dVS = dVG/(1 + dVT/dVSB), with dVT/dVSB about 0.26). The devices of the two sides are identical, so they add the same charge to both drains, and the hand figure of the difference is the wiring alone,

    step_charge = (C(OUTA,TAIL) - C(OUTB,TAIL)) dV(TAIL) + (C(INA,OUTA) + C(INB,OUTA) - C(INB,OUTB) - C(INA,OUTB)) dV(IN)

with the capacitances of the netlist that ``signoff extract signoff/primitives.toml test_differential_pair`` writes. Couplings to VDD and VSS carry no charge, because those nets do not move.

.. list-table:: Extracted couplings of the two drawings (fF)
   :header-rows: 1

   * - Coupling
     - Mirrored drawing (A, B)
     - One-sided drawing (A, B)
   * - drain to TAIL
     - 5.288, 5.288
     - 4.854, 0.525
   * - drain to own gate
     - 1.358, 1.352
     - 1.381, 1.353
   * - drain to other gate
     - 0.020, 0.017
     - 0.021, 0.041
   * - drain to VDD
     - 1.851, 1.888
     - 1.842, 6.426
   * - gate to VSS
     - 0.077, 0.077
     - 0.084, 1.554
   * - gate to gate
     - 0.706
     - 5.527

The one-sided drawing is the earlier order of rails (S, DA, DB, B below, GA, GB above, each column drawn to its own rail only), which the fault patch tests/faults/pair_one_sided_rails.patch puts back. Its first drawing had no mirrored fingers and read 5.95 fF and 1.98 fF from drain to TAIL, 2.26 fF and 6.46 fF to VDD, and 0.08 fF and 1.55 fF from gate to VSS.

.. list-table:: Hand figure of step_charge_fc against the testbench at tt
   :header-rows: 1

   * - Drawing
     - Drain to TAIL term (fC)
     - Gate terms (fC)
     - Hand (fC)
     - Simulated (fC)
   * - mirrored (run E2)
     - 0 x 0.396
     - 0.0085 x 0.5
     - 0.0042
     - 0.0042
   * - one-sided (fault patch, ``signoff sim signoff/primitives.toml pair_step --corner tt`` on its build)
     - 4.328 x 0.396
     - 0.0085 x 0.5
     - 1.718
     - 1.720

The simulated figures lie within 0.1% of the hand figures, and the hand figure of a matched drawing is 0. The row pair_step_charge holds step_charge_fc within -0.1 fC to +0.1 fC at every corner. That is 0.25 fF of unmatched coupling to TAIL, a seventeenth of the one-sided drawing's figure and 24 times the mirrored drawing's residue, which comes from the gate columns' ends. The faults check of ``signoff run signoff/primitives.toml`` applies the fault patch to a copy, rebuilds the layouts and must see this row fail. In run E2 it read 1.705 fC to 1.741 fC over the five corners, against 0.0042 fC for the mirrored drawing at every corner.

test_mim_array
~~~~~~~~~~~~~~

Groups A and B each hold eight 5 x 5 um units of cap_mim_m3_1 on the shared bottom plate BOT. The testbench drives BOT with 1 V of AC at 1 MHz, holds A and B at AC ground through zero-volt sources (all three at VDD/2 for DC), and prints

    cap_a_ff = Im(I(A)) / (2 pi f V),  mismatch_pct = 100 (CA - CB) / ((CA + CB)/2)

The model of one unit is a single capacitor, C = CA (w + dw)(l + dw), with no series resistance and no voltage or temperature coefficient, so the imaginary part of the current is exactly 2 pi f C at any frequency. Capacitance from BOT to the substrate returns through VSS and is not counted in either group.

Wiring
^^^^^^

The array is drawn with its right half as the mirror image of its left half, so the met4 of each group is symmetric about the vertical centre line. The strap of every column runs in the channel on its outer side, between the top plates of its own units and the bottom contact of the next column outward, so every strap of both groups has the same nearest neighbours: a BOT contact 0.405 um away on one side and its own top plates on the other. Group A's bus runs above the array and group B's below. Both buses span the outermost straps, 30.50 um, and both lie 0.64 um beyond the edge of the bottom plate and 0.6 um inside the ptap ring.

Before the straps were mirrored, every column was drawn the same way round with its strap on its left, and each bus spanned only its own group's straps, 22.95 um for A and 7.85 um for B. The 15.1 um of extra bus on A was what made the groups unequal, not the side of the straps. The table gives the capacitances of the netlist that ``signoff extract signoff/primitives.toml test_mim_array`` writes after ``make layouts``, for the committed drawing, for the translated drawing of the fault below, and for two trial drawings that were extracted the same way but not committed.

.. list-table:: Extracted wiring of test_mim_array (fF)
   :header-rows: 1

   * - Drawing
     - A to BOT
     - B to BOT
     - A to VSS
     - B to VSS
     - BOT to VSS
   * - mirrored, buses of one length (committed)
     - 37.46
     - 37.47
     - 2.03
     - 2.02
     - 33.58
   * - translated, each bus over its own straps (fault)
     - 36.92
     - 35.83
     - 1.61
     - 0.64
     - 34.32
   * - translated, buses of one length (trial)
     - 36.92
     - 36.92
     - 1.61
     - 1.47
     - 33.91
   * - mirrored, each bus over its own straps (trial)
     - 37.46
     - 36.38
     - 2.03
     - 1.19
     - 33.99

A to B is 0.066 fF in all four. With the buses at one length the translated straps match to 0.001 fF, while mirrored straps with each bus over its own straps stay 1.08 fF apart. The capacitance to VSS grows mostly with the length of bus beside the ptap ring, and it does not enter the figures, because VSS, A and B are all at AC ground in the testbench. In the committed drawing B has 0.0026 fF more to BOT than A. Two differences of surroundings are left that the column order A B B A makes unavoidable: A's straps leave its bus at the ends and B's nearer the middle, and beyond the bottom contact next to a strap lies a dummy column for A and an A column for B.

Hand figures
^^^^^^^^^^^^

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
     - 461.9, 461.9
     - -0.0006
   * - ss_hot
     - high
     - 2.23
     - 0.245
     - 61.35
     - 490.8
     - 528.3, 528.3
     - -0.0005
   * - ff_cold
     - low
     - 1.78
     - 0.055
     - 45.48
     - 363.9
     - 401.4, 401.4
     - -0.0006

The wiring is the extracted capacitance from each group's met4 to the met3 bottom plate, 37.46 fF for A and 37.47 fF for B (8.8% of the group), from the table above. It is the same at every corner, because the extraction is made once. The hand mismatch is 0 for the matched groups plus the residual of the drawing, -0.0026 fF over the mean of the two groups. The schematic has no wiring, so its groups are equal and its mismatch is 0.

A unit's relative sigma is 4.7e-3 / 5.15 = 0.091%. On the extracted netlist each unit draws its own number, so a group has 0.091%/sqrt(8) = 0.032% and the difference of two groups 0.046%, diluted to 0.042% by the wiring. On the schematic each group is one draw, so the difference has 0.129%.

Limits
^^^^^^

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Hand figure
     - Limit
     - Allowance
   * - mim_cap_a
     - mim_match.cap_a_ff
     - 363.9 fF (ff_cold, schematic) to 528.3 fF (ss_hot, extracted)
     - 356 fF to 545 fF
     - 2% below, 3% above
   * - mim_cap_b
     - mim_match.cap_b_ff
     - 363.9 fF to 528.3 fF
     - 356 fF to 545 fF
     - 2% below, 3% above
   * - mim_mismatch
     - mim_match.mismatch_pct
     - 0 (schematic), -0.0006% (extracted)
     - -0.1% to +0.1%
     - 0.1%, 0.40 fF of unmatched wiring at ff_cold
   * - mim_mismatch_sigma
     - sigma of mim_match.mismatch_pct, 40 samples
     - 0.042% (extracted)
     - at most 0.06%
     - 43%

The 3% above the top figure leaves room for 17 fF more wiring, about 200 um2 of met4 over met3 at 84 aF/um2. Twice the present wiring, 74.9 fF a group, reads 565.7 fF at ss_hot and fails mim_cap_a and mim_cap_b. A group with one unit missing is 12% low against the other, which mim_mismatch catches at every corner. The mismatch limit holds the unmatched wiring of the two groups to 0.40 fF at ff_cold and 0.53 fF at ss_hot. The translated drawing, 1.09 fF apart, fails it at every corner (see Fault). Twice the extracted sigma, 0.092%, fails mim_mismatch_sigma. Only mim_mismatch was tightened, from its earlier -0.5% to +0.5%, because each of the other three rows already fails when its error is doubled.

Fault
^^^^^

The patch tests/faults/mim_translated_straps.patch draws the array translated again, with every column the same way round, its strap on its left, and each bus over its own group's straps only. It reproduces the drawing the array had before the straps were mirrored, shape for shape. ``signoff run signoff/primitives.toml`` applies it in a copy of the project, runs ``make layouts`` and expects the row mim_mismatch to fail. The mirror tests of mim_array in tests/test_primitives.py fail on the same drawing.

Comparison with the hand figures
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The simulated cap_a_ff and cap_b_ff must lie within 2% of the hand figures at every corner, on the schematic and on the extracted netlist. A current read with the wrong sign gives a negative capacitance, and a frequency or a pi left out of the conversion moves the figure by a factor of 2 pi or more.

Results
^^^^^^^

The extracted figures come from run E2 on the mirrored drawing. The schematic figures are those of run S1.

.. list-table:: test_mim_array, hand figures against runs S1 and E2
   :header-rows: 1

   * - Corner
     - Hand, schematic (fF)
     - cap_a_ff, cap_b_ff (S1)
     - Hand, extracted A, B (fF)
     - cap_a_ff, cap_b_ff (E2)
     - mismatch_pct (E2)
   * - tt, sf, fs
     - 424.4
     - 424.36, 424.36
     - 461.9, 461.9
     - 461.82, 461.83
     - -0.00056
   * - ss_hot
     - 490.8
     - 490.78, 490.78
     - 528.3, 528.3
     - 528.24, 528.25
     - -0.00049
   * - ff_cold
     - 363.9
     - 363.88, 363.88
     - 401.4, 401.4
     - 401.34, 401.34
     - -0.00065

In E2 the fault was caught by mim_mismatch at every corner, from +0.206% (ss_hot) to +0.272% (ff_cold). The sigma of mismatch_pct over 40 samples at tt is 0.0461% on the extracted netlist (E2, hand 0.042%), 0.9 standard errors above the hand figure, and 0.121% on the schematic (S1 and S2, hand 0.129%). The translated drawing gave 0.0429% in run E1. The extracted netlist of the mirrored drawing lists the units in another order, so the same seed gives each unit another draw. Every capacitance lies within 0.01% of its hand figure, and all four rows are met in E2. The schematic figure misses mim_mismatch_sigma, as the missing mult predicts (see Mismatch in PDK facts).
