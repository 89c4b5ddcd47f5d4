Neuron OTA, bias and membrane
=============================

The neuron's integrator is a two-stage Miller OTA with the membrane capacitor in its feedback path. The OTA holds the summing node VSUM at VREF = 1.0 V, so the membrane voltage VMEM rises at IIN/C. A PMOS input pair drives an NMOS mirror load, an NMOS common-source driver with a PMOS current-source load forms the second stage, and a MIM Miller capacitor with a triode-NMOS nulling resistor compensates the loop. The equalizing switch S3 shorts the Miller capacitor alone, from its junction ZERO with the nulling resistor to the output, while the reset's phase A is asserted. The bias cell mirrors IBIAS (1 uA, sourced into its pin from VDD) into a PMOS diode whose unit the OTA's tail and second-stage load repeat.

These notes describe the three cells as drawn in xschem, the choices behind them, their figures on the schematics and the hand checks. The sizing runs that chose the sizes are in runs/neuron_ota_sizing.md. The layouts and the figures after extraction come in a later step.

Cells
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Pins
     - Contents
   * - miller_ota
     - VDD VSS INP INN OUT PBIAS PHA
     - tail, input pair with dummies, NMOS mirror with dummies, driver, load, nulling resistor, Miller capacitor of four MIM units with a dummy ring, S3
   * - bias
     - VDD VSS IBIAS PBIAS
     - NMOS diode on IBIAS mirrored 1:1 into the PMOS diode
   * - membrane
     - VMEM VSUM VSS
     - eight MIM units in common centroid with a dummy ring, top plates on VSUM and bottom plates on VMEM

INP is VREF in the neuron and INN the summing node. PHA is high during phase A of the reset. The membrane's bottom plates, which carry the larger parasitic capacitance, sit on VMEM, which the OTA drives, so VSUM sees only the top plates.

Sizes
-----

The sizes are the chosen point of runs/neuron_ota_sizing.md, rounded so that every size lies off the kit's model bin edges, and they are set only in the schematics. Widths are per finger. Currents are at tt from the hand-check bench (benches/ota_hand.sp).

.. list-table::
   :header-rows: 1

   * - Device
     - Cell, instance
     - W (um) x fingers
     - L (um)
     - Role
   * - NMOS diode and mirror
     - bias, xmirror
     - 2 x 2 each, dummies on VSS
     - 4.5
     - IBIAS (1 uA) mirrored 1:1 into the PMOS diode
   * - PMOS diode
     - bias, xdiode
     - 2.29 x 1
     - 5.45
     - the unit of the tail and the load
   * - tail
     - miller_ota, xtail
     - 2.78 x 4
     - 5.45
     - 4.78 uA
   * - input pair
     - miller_ota, xpair
     - 19.63 x 2 each, dummies on TAIL
     - 4.57
     - 179 um2 each, body on TAIL
   * - NMOS mirror load
     - miller_ota, xmirror
     - 5.72 x 2 each, dummies on VSS
     - 7.78
     - 89 um2 each
   * - driver
     - miller_ota, xdriver
     - 0.63 x 4
     - 1.05
     - second stage, sets the gate bias
   * - load
     - miller_ota, xload
     - 1.81 x 8
     - 5.45
     - 6.77 uA
   * - nulling resistor
     - miller_ota, xnulling
     - 1.5 x 1
     - 8.79
     - triode, gate at VDD
   * - Miller capacitor
     - miller_ota, xmiller
     - four 7.85 x 7.85 MIM units, dummy ring on OUT
     -
     - 0.512 pF at tt
   * - S3
     - miller_ota, xs3
     - 2 x 1
     - 0.5
     - NMOS, gate PHA
   * - membrane
     - membrane, xmembrane
     - eight 7.75 x 7.75 MIM units, dummy ring on VMEM
     -
     - 0.999 pF at tt

Design choices
--------------

Input pair on its own well
   The pair's body is its common source TAIL, in an n-well of its own (a guard ring tied to TAIL in the schematic). Tying the body to TAIL gains about 0.26 V of VSG over a body at VDD at ss_hot (design review P4), which the tail keeps as headroom at VDD = 3.0 V. The sizing problem holds that headroom (VSD less VDSAT of the tail with the inputs at VREF, and of the load with VMEM at 2.0 V) to at least 0.3 V, and the chosen point keeps 0.55 V at ss_hot.

S3 as an NMOS switch
   S3 sees its drain and source near 2.0 V when phase A starts, so at ss_hot and VDD = 3.0 V an NMOS there has only about 0.2 V of overdrive. The sizing template's reset transient was run at the chosen point with S3 as this NMOS (2 um / 0.5 um) and with a transmission gate (the same NMOS and a 2 um / 0.5 um PMOS driven by the inverse of PHA), on a copy of sizing/neuron_ota.sp. At ss_hot the Miller capacitor held -25.5 mV 10 ns into phase A with the NMOS and -15.4 mV with the transmission gate, and -0.03 mV and -0.12 mV at the end of phase A, and the residue was 1.01 mV and 1.06 mV. The NMOS's weak overdrive lasts only until switches S1 and S2 pull VMEM down, which restores it, so the NMOS discharges Cc within phase A at every corner (0.05 mV or less left at tt, ss_hot and ff_cold). The NMOS is kept, because it needs one gate pin, no inverse phase and no second device to inject charge.

Nulling resistor
   A triode NMOS, 1.5 um wide with its gate at VDD, whose length sets the resistance. It stays in triode over the output's swing because FIRST sits near 1.0 V.

Second-stage gate bias
   Shorting Cc in phase A is right only because the second-stage gate FIRST settles near VREF, so the settled Miller capacitor holds almost nothing. In closed loop, FIRST settles at the VGS that the driver needs to carry the load's current, so the driver's size and length, not the mirror's, set it. The sizing problem holds it within 20 mV of VREF at tt, ss_hot and ff_cold. At the chosen point it reads 10.4, -2.2 and 5.9 mV there, because those corners pair the slow process with heat and the fast one with cold, whose threshold shifts cancel. At sf and fs the shifts add, and the bias reads -92.7 mV and 113.6 mV, so the own row ota_gate_bias, which holds at every corner, is missed there and stays in signoff/pending. A sweep of the driver's length (1.05, 2.5, 5 and 9.5 um, ten widths each from 2 to 80 um, at the chosen point otherwise) came closest at 5 um and 15.5 um, with 55.3 mV at sf and 44.0 mV at fs, and lost the phase margin there (26 deg); no point of the sweep kept both within 20 mV. A DE run of 6000 simulations on the sizing problem with sf and fs added to its corners (runs/neuron_ota_sizing.md) ended with the gate bias at 58.4 mV at its worst corner and the phase margin at 51.5 deg. The residue that the row guards holds nonetheless: the sizing template's reset transient gives 0.64 mV at sf, 0.42 mV at fs and at most 1.74 mV at the crossings of runs/neuron_ota_crossings.md, where the bias moves by up to 163 mV, so phase B absorbs more than the plan's 13 mV estimate.

Current
   The OTA's current is the current it takes from VDD alone, its tail and second stage, which mirror the bias cell's PMOS diode. The bias cell's own 2 uA (IBIAS and the PMOS diode branch) is its own line of the supply budget and is printed by ota_op beside the OTA's.

Offset
   The OTA's share of the threshold sigma is 2.5 mV with its load devices referred to the input. The sizing problem estimates it from the kit's Pelgrom coefficients (12 mV um for the PFET pair, 8.2 mV um for the NFET mirror, the mirror referred to the input by gm3/gm1) and aims at 2.05 mV, because the kit's mismatch model read 6% above that estimate at an earlier point (2.53 against 2.38 mV over 300 samples) and a 40-sample sigma is uncertain by about 11%. Each input device is at least 100 um2 and each mirror device at least 16 um2 through the ranges. At the chosen point the estimate reads 1.56 mV at tt, the row's 40 samples give 1.564 mV and a 300-sample run (``signoff sim signoff/lif_neuron.toml ota_offset --schematic --samples 300``) gives 1.52 mV. The own row ota_offset_range holds every sample within 15 mV, so that a railed follower, whose samples all read the same, fails.

Model bin edges
   The kit's thick-oxide models are binned in L at 0.6, 0.8, 1, 2, 4 and 8 um and in W at 0.75, 1, 3, 5 (NMOS), 7, 15 and 20 um. A size on an edge can select either bin, and the bins differ: at L = 2 um the PMOS substrate current of a device 3 um or wider drops out, which moved the gain by 19 dB between L = 1.9, 2.0 and 2.1 um. A netlist that writes the size as a number and one that writes it as an expression can select different bins, so the schematic and its extracted netlist could simulate different devices. Every size of the three cells lies more than 1% from an edge (tests/test_neuron_cells.py), and the PMOS mirror length ranges from 3 um, above the range where the substrate current is large.

Figures on the schematics
-------------------------

The table gives each row of signoff/lif_neuron.toml that the OTA holds, on the schematics at the chosen point, from ``signoff run signoff/lif_neuron.toml`` on the tree that holds these notes (build/signoff/lif_neuron/spec/values.csv). The phase margin is the smaller of its two operating points, VMEM = 1.0 V and 2.0 V. ota_ubw and ota_slew are stretch rows, and ota_offset_sigma and ota_offset_range are read at tt over 40 mismatch samples.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_hot
     - ff_cold
     - sf
     - fs
   * - ota_dc_gain (dB)
     - at least 60
     - 90.07
     - 86.84
     - 92.20
     - 90.09
     - 89.83
   * - phase_margin (deg)
     - at least 60
     - 84.57
     - 76.40
     - 65.93
     - 78.89
     - 88.85
   * - psrr (dB)
     - at least 40
     - 82.70
     - 81.28
     - 83.88
     - 82.59
     - 82.82
   * - ota_current (uA)
     - at most 12
     - 11.55
     - 11.47
     - 11.67
     - 11.54
     - 11.56
   * - ota_gate_bias (mV)
     - -20 to 20
     - 10.38
     - -2.22
     - 5.87
     - -92.69 (missed)
     - 113.59 (missed)
   * - ota_ubw (MHz), stretch
     - at least 10
     - 7.76
     - 8.56
     - 8.88
     - 7.23
     - 8.72
   * - ota_slew (V/us), stretch
     - at least 15
     - 4.13
     - 3.77
     - 4.39
     - 4.14
     - 4.11
   * - ota_offset_sigma (mV)
     - at most 2.5
     - 1.564
     -
     -
     -
     -
   * - ota_offset_range (mV)
     - -15 to 15
     - -2.77 to 4.37
     -
     -
     -
     -

The bias cell draws 2.02 uA (IBIAS and the PMOS diode branch) at every corner, printed by ota_op. The stretch rows are missed. With the OTA held to 12 uA, a tail of 4.8 uA into 0.51 pF cannot slew at 15 V/us, and the UBW with 1 pF of load is held near 8 MHz by the second pole (7.8 MHz at tt, see the hand checks). The neuron needs neither: the OTA's share of the residue and its tracking error meet their budgets at every sizing corner (runs/neuron_ota_sizing.md).

Hand checks at tt
-----------------

benches/ota_hand.sp reads the operating point of the OTA at tt (open loop with the LC servo, 1 pF load, inputs at VREF) and computes each hand figure from it. tests/test_ota_hand.py runs it with ``signoff sim tests/cases/ota_hand.toml ota_hand --schematic --corner tt`` and requires each simulated figure within a factor of 1.3 of its hand figure (1.4 for slew), so that a factor of 2 in either direction fails. The values below are from that run at the chosen point.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Operating point
   * - gm1, gds2 (input device on FIRST)
     - 32.19 uS, 71.1 nS
   * - gds4 (mirror output)
     - 16.4 nS
   * - gm6, gds6 (driver)
     - 55.60 uS, 555 nS
   * - gds7 (load)
     - 86.7 nS
   * - Itail, I7
     - 4.778 uA, 6.773 uA
   * - Cc, capacitance at FIRST
     - 0.512 pF, 5.4 fF

.. list-table::
   :header-rows: 1

   * - Figure
     - Hand formula
     - Hand
     - Simulated
     - Ratio
   * - DC gain
     - gm1/(gds2 + gds4) * gm6/(gds6 + gds7)
     - 90.07 dB
     - 90.07 dB
     - 1.00
   * - UBW
     - gm1/(2*pi*Cc)
     - 10.01 MHz
     - 7.76 MHz
     - 0.78
   * - UBW with the second pole
     - w with w^2 (1 + w^2/p2^2) = (gm1/Cc)^2
     - 7.56 MHz
     - 7.76 MHz
     - 1.03
   * - second pole
     - gm6*Cc/(C1*CL + Cc*(C1 + CL)), CL = 1 pF
     - 8.71 MHz
     - 7.83 MHz
     - 0.90
   * - slew, falling edge
     - Itail/Cc
     - 9.33 V/us
     - 6.93 V/us
     - 0.74

The UBW at 1 pF lies below gm1/(2*pi*Cc) because the second pole, gm6 over the 1 pF load, sits near it, and the two-pole value agrees within 3%. The simulated second pole is the ratio of the output's conductance to its capacitance at the UBW, from an AC current driven into the output. The falling edge takes the tail current into Cc, but at the middle of the edge only 3.80 uA of the tail's 4.90 uA reaches FIRST: TAIL falls with the input from 3.17 V, where the tail is almost in triode, to 2.16 V, and the pair's capacitance on TAIL takes the rest. The rising edge (4.13 V/us) is slower still, because FIRST must fall far enough to turn the driver off while Cc couples the rising output back onto it, and the bench prints the load and driver currents at its middle.
