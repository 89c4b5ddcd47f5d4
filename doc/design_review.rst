Design review
=============

This table holds the findings of the design reviews of the plan (Dhovel architecture), each with the test or run that covers it. Rows R1 to R10 come from the first review, and their fixes are part of the plan. Rows S1 and S2 come from a second review of the reset, which worked from the plan alone with nothing simulated. The plan has since adopted a fix for each after a schematic study of the reset, and these rows now carry the plan's fixes rather than proposals. The plan's design review (Design review of the plan, section Second review: the reset) numbers them R11 and R12. Rows R13 to R17 come from the plan's design review, section Review of the changed plan, and their fixes are part of the plan as well. Row B1 was found by a testbench of the primitives. Rows P1 to P7 come from a reading of the primitives with their extracted netlists and 300-sample mismatch runs, and from trying the README on a fresh clone with an empty HOME, as a new user would. Rows Z1 to Z10 come from a review of the sizer by a reviewer who had no part in building it, who read the code, the template and the tests and ran the sizer on the Miller OTA problem. Rows Q1 to Q5 come from the plan's design review, section Review of the sizer after its first proof, which read the update against the paper (sections 2.2 to 2.4) and worked small analytic cases by hand. Row Q6 was found by the proof's runs after those mends (runs/sizer_proof.md). Rows N1 to N9 come from a review of the neuron OTA's sizing problem, sign-off benches, schematics and tests by a reviewer who had no part in them, who worked cases by hand and with small ngspice and ``signoff sim`` runs. Rows N10 to N12 were found while the neuron OTA was sized and its benches were compared with the sizer's template. A row marked open names what will cover it once that part is built. Note that the row ids S1 and S2 are not the reset switches S1 and S2, which the rows name as switches.

.. list-table::
   :header-rows: 1
   :widths: 5 40 13 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A transient that starts from the operating point finds the integrator with no DC path. IIN pulls VSUM to about -0.5 V, VMEM sits at the upper rail above VTHR with the comparator high, and an edge-triggered one-shot never fires. A power-up with IIN flowing before IBIAS reaches the same state in silicon.
     - Blocks rate_error, threshold_sigma and release.
     - The reset drive is the pulse OR the comparator output, so the reset holds while VMEM is above VTHR. Every neuron bench starts from the operating point and must see a spike. The startup row requires the first spike within 150 us of IBIAS with 20 nA flowing before power-up.
     - Open: neuron_rate and neuron_threshold from the operating point, and the neuron_startup bench with the startup row.
   * - R2
     - The loop bench leaves VSUM with no DC path. A single pfet_g5v0d10v5 gate held only by 1 pF gave a singular matrix in ngspice, which still exited 0. The OTA rails, the loop gain never reaches 0 dB, and phase_margin fails for a sound design, so the short_miller_cap fault can catch nothing.
     - Blocks phase_margin and the short_miller_cap fault.
     - A 1 GH inductor in series with a DC source is placed from VMEM to VSUM on the loop side of the probe. The margin is read at VMEM = 1.0 V and 2.0 V, and the bench prints both operating points.
     - Partly: ota_loop prints both operating points and the margin at each, on the schematics 65.9 deg at least (ff_cold, VMEM = 1.0 V or 2.0 V, the smaller) in ``signoff run signoff/lif_neuron.toml``, and tests/test_ota_benches.py: test_open_loop_prints_no_phase_margin cuts the OTA's output from the probe and requires that no margin be printed. Open: the short_miller_cap fault entry and the extracted netlists.
   * - R3
     - With only a 1 GH feedback inductor, the 96 fF of gate capacitance at the inverting input keeps the loop closed below about 16 Hz and well above it. The gain reads about 0 dB wherever the DC gain should be read.
     - Blocks ota_dc_gain.
     - An LC servo is used (1 GH from the output to the inverting input and 1 F from the inverting input to VREF), and the gain is read at 1 Hz.
     - ota_ac reads 86.8 dB at least on the schematics (ss_hot). tests/test_ota_hand.py: test_hand_figure_agrees compares the gain at tt with gm1*(ro2||ro4)*gm6*(ro6||ro7) from the operating point (90.07 against 90.07 dB). Open: the extracted netlists.
   * - R4
     - With one switch across the membrane, VSUM is still near 1.75 V when a 30 ns pulse ends, because the OTA slews at only 4 uA / 0.5 pF = 8 V/us. Returning VSUM to VREF moves 50 to 80 fF times 0.75 V through the membrane, which is 4 to 8% of C*Vth, and rate_error misses 5% at every input current.
     - Blocks rate_error.
     - Two reset switches with their sources at VREF, one across the membrane and one from VSUM to VREF, are driven by a two-phase pulse. The OTA settles as a follower before the membrane is released. The charge that the reset leaves on the membrane and on the summing node has its own line of 0.3% in the rate budget, beside 0.5% for the OTA's tracking error Cc*IIN/(C*gm1) and 0.5% for charge injection, and the own row reset_residue holds the voltage left across the membrane within 3 mV at every corner.
     - Open: neuron_rate at tt, ss_hot and ff_cold, and a reset transient at each of these corners that prints VMEM and VSUM at release.
   * - R5
     - A 1 x 0.5 um nfet_g5v0d10v5 switch with its gate at 3.0 V, at ss and 125 C, has 6.7 kOhm with its source at 1.0 V, 37 kOhm at 1.7 V and 360 kOhm at 1.9 V. A single switch whose source rides up with VSUM stalls and leaves 276 mV on the membrane at ss_hot, and the rate is about 23% high.
     - Blocks rate_error at ss_hot.
     - Both switch sources sit at VREF, as in R4. Each switch must keep VGS - Vth of at least 0.9 V at ss_hot, and Ron*C must be at most a seventh of phase A, which needs W/L of at least 4 at L = 0.5 um.
     - Partly: the row switch_ron of signoff/primitives.toml (testbench guard_ring_switch) holds the on-resistance of the extracted 2 um / 0.5 um reset-switch candidate in test_guard_ring to at most 4.29 kOhm at every corner (Ron*C at most a seventh of the 30 ns phase A with 1 pF). It reads 3.09 kOhm at ss_hot in ``signoff run signoff/primitives.toml``. Open: the neuron bench with the drawn switches.
   * - R6
     - The offset budget gave 3 mV each to the OTA and the comparator, 4.24 mV in quadrature and above the 3.5 mV aim. At a true 4.24 mV, a 40-sample estimate exceeds 5 mV on about 5% of draws. The NMOS load of the OTA adds about 1.4 mV referred to the input.
     - Degrades threshold_sigma.
     - The OTA and the comparator each get 2.5 mV with their load devices referred to the input, 3.5 mV in quadrature. A PMOS pair of 64 um2 devices gives 2.1 mV before its load and about 2.6 mV with it, so each input device of the OTA is at least 100 um2.
     - Partly: the row pair_offset_sigma holds the 64 um2 PMOS pair of test_differential_pair, alone and without its load, to at most 2.7 mV over 40 mismatch samples against a Pelgrom figure of 2.12 mV. It reads 1.81 mV in ``signoff run signoff/primitives.toml``. The own rows ota_offset_sigma (at most 2.5 mV over 40 samples, with the mirror load and the second stage) and ota_offset_range read 1.564 mV and -2.77 to 4.37 mV on the OTA's schematics, and a 300-sample run reads 1.52 mV (doc/neuron_ota.rst). Open: neuron_threshold with 40 samples, the comparator's offset, and the OTA's rows on the extracted netlists.
   * - R7
     - A gradient step was taken only when the distance improved by more than delta, the reverse of line 1 of Algorithm 1. A unit locked at 0.050 that improves to 0.046 with delta = 0.01 keeps stepping back and stops after theta iterations just short of the specification.
     - Degrades the sizer proof.
     - A gradient step is taken whenever the distance has not grown by more than delta, any improvement included, and always on the first iteration.
     - tests/test_sizer_update.py: test_small_improvements_keep_descending, test_growth_past_delta_steps_back (from 0.050, a growth to 0.0599 steps and to 0.0601 steps back), test_first_iteration_and_failures and test_update_step_and_back_on_a_unit.
   * - R8
     - In one ngspice process with L = 1, 25 and 2 um, the 25 um point failed to parse and the second and third points both printed the current of the first, with exit status 0. DE mutation can also leave [0, 1]. Stale figures zero the gradients and can count a start as meeting the specification.
     - Blocks release of the sizer.
     - Points are clipped to [0, 1], ranges lie inside the model bins, and differences at an upper bound are taken inward. Old plots are destroyed before each point, every point prints its own index, and the process restarts after a parse error. A failed point scores worst and is left out of the gradient.
     - tests/test_sizer_engine.py: test_out_of_bin_point_fails_at_every_corner, test_neighbours_keep_own_figures and test_neighbours_equal_points_alone (L = 1, 25, 2 and 4 um in one batch at tt, ss_hot and ff_cold), test_restart_with_one_point_left, the parse tests of stale output, and tests/test_sizer_update.py: test_failed_probe_left_out_of_gradient, test_step_clipped_at_both_bounds and test_difference_inward_at_the_upper_bound. tests/test_sizer_hybrid.py: test_mutation_and_crossover_clipped_at_both_bounds.
   * - R9
     - With 4 units in the CI short form, three stop together at theta = 5, leaving one unit that continues and no two distinct DE partners. A draw without replacement raises, and a draw with replacement collapses the mutation to x_best.
     - Blocks release of the sizer.
     - When fewer than two units continue, partners are drawn from the whole group other than the refilled unit. A group of fewer than three gets a new seeded point, and a refilled unit starts fresh.
     - tests/test_sizer_hybrid.py: test_partners_group_of_three_two_stopped, test_partners_all_stopped, test_group_of_two_draws_a_new_point and test_refilled_units_are_new. The CI short form (`make sizer-short`, 4 units) runs the same code on the Miller OTA.
   * - R10
     - CI ran the tests and sign-off but built nothing. Because build/ is never committed, drc, lvs and pex fail on missing files once a pending row is removed.
     - Blocks release.
     - CI runs ``make build`` before ``make test`` and ``signoff run``, and runs sign-off once on each configuration.
     - .ci/run, which builds every view before the tests and sign-off, on a fresh clone with an empty HOME.
   * - S1
     - The OTA cannot recover its Miller capacitor within the reset pulse. At firing VMEM is 2.0 V. Phase A pulls it to 1.0 V, and Cc (0.5 pF) drags the second-stage gate down with it, to about 0.2 V in the plan's study, which turns the NMOS driver off. Only the first stage restores that charge, which takes 0.5 pF x 1 V / 4 uA = 125 ns, longer than the 100 ns pulse. In phase B the 8 uA load lifts VMEM and VSUM, and switch S1 opens with both above VREF, so the summing node's own capacitance (about 0.13 pF) dumps its charge onto the membrane. Worked by hand with a rise of 0.2 V, about 26 mV (2.6%) is left on C and the rate error at 200 nA is about 6.6%. The schematic study of the plan's design review, section Second review: the reset, puts both nodes about 0.5 V above VREF at release and the rate at 200 nA 7.8% slow at tt and 8.6% at ss_hot.
     - Blocks rate_error.
     - The equalizing switch S3 is placed across the Miller capacitor alone (from its junction with the nulling resistor to the output) and is closed in phase A with switches S1 and S2, so Cc is discharged while both plates of the membrane are pulled to VREF. The reset runs in two phases, phase A (about 30 ns) with S1, S2 and S3 closed and phase B (about 70 ns) with S1 alone, in which the OTA settles as a follower before the membrane is released. The own row reset_residue holds the residue within 3 mV at every corner. The OTA tracking error Cc*IIN/(C*gm1) (0.5%) and the charge left by the reset (0.3%) are lines of the rate budget. The neuron's OTA is sized against a short reset transient at tt, ss_hot and ff_cold. With S3 at the second-stage gate, the study left at most 3 mV at these corners and a rate error of 1.7 to 2.0%, and R14 moved S3 across the capacitor.
     - Partly: the neuron's OTA is sized with the reset transient among its figures, S3 across the Miller capacitor and the switches as kit devices (sizing/neuron_ota.toml, residue_mv within 2 mV 20 ns and 200 ns after release). At the chosen point the residue is 0.38, 1.01 and 0.78 mV at tt, ss_hot and ff_cold (runs/neuron_ota_sizing.md) and at most 1.74 mV at the crossings (runs/neuron_ota_crossings.md). Open: neuron_reset at every corner (row reset_residue) and neuron_rate at tt, ss_hot and ff_cold.
   * - S2
     - No load was defined for SPIKE, whose driver also switched the reset switches. A driver sized for the switch gates (about 10 fF) passes every row, but 0.6 pF of routing in a user's design on the node that carries both switch gates stretches the edges to about 25 ns at ss_hot, most of phase A. VMEM then never comes within 78 mV of VREF in phase A, switch S1 opens 75 mV high, and the rate error rises past 3.5% before comparator delay is counted. The reset depends on the routing, and the margin gained by the fix of S1 is lost in use.
     - Degrades rate_error in use.
     - The port table gives SPIKE a load of at most 0.5 pF, and every neuron bench puts 0.5 pF on SPIKE. Each switch gate is driven by its own minimum inverter from the one-shot (about 2 ns edges), and SPIKE by a separate two-stage buffer (about 3 ns into 0.5 pF at ss_hot). The own row spike_edge holds both SPIKE edges (10 to 90%) to at most 5 ns into 0.5 pF. The supply budget counts the SPIKE load, 0.36 uA at 200 kHz and 3.6 V.
     - Open: neuron_reset at every corner (row spike_edge), and neuron_supply at 200 nA with 0.5 pF on SPIKE.
   * - R13
     - When a 2 um / 0.5 um switch S1 opens, part of its channel charge goes into the summing node, and the integrator moves all of it onto the membrane. With IIN = 0, V(VMEM) - V(VSUM) after release is 3.85 mV at tt, 3.45 mV at ss_hot and 4.31 mV at ff_cold, so the injection alone misses the 3 mV of reset_residue. The row as first worded (VMEM - VREF less the ramp) also took in the OTA's offset and its tracking step of 4.5 to 5.4 mV.
     - Blocks reset_residue.
     - A dummy NMOS of half the size of S1, with drain and source on VSUM and its gate driven by the inverse of S1's gate, cancels the injection. reset_residue measures V(VMEM) - V(VSUM) 20 ns after S1 opens, less IIN*t/C.
     - Partly: the reset transient of sizing/neuron_ota.sp has the half-size dummy switch on VSUM, driven by the inverse of S1's gate, and its residue is 0.38 to 1.01 mV at tt, ss_hot and ff_cold at the chosen point (runs/neuron_ota_sizing.md); the review behind rows N1 to N9 found 4.4 mV at tt on a copy without the dummy. Open: neuron_reset at every corner (row reset_residue), and the one-off run with and without the dummy on the extracted OTA and membrane, whose result will be kept in doc/neuron_ota.rst.
   * - R14
     - With S3 at the second-stage gate, phase A holds that gate at VREF, while its settled bias is the mirror's VGS at 2 uA, 0.79 to 0.90 V for an 8 um / 2 um mirror. The driver then sinks 34 to 46 uA through switches S1 and S2, and VSUM ends about 70 mV below VREF. Through a 25 kOhm nulling resistor Cc also discharges with a time constant of 14 ns and still holds about 120 mV after 30 ns, while phase B can absorb only about 13 mV.
     - Degrades reset_residue and rate_error at ss_hot.
     - S3 is placed across the Miller capacitor alone, which discharges it in about 2 ns. The second-stage gate bias must lie within 20 mV of VREF at tt, ss_hot and ff_cold, and this bias is a figure of the sizing problem of the neuron's OTA.
     - Partly: the sizing run (runs/neuron_ota_sizing.md) holds the gate bias within 20 mV at tt, ss_hot and ff_cold, 10.4, -2.2 and 5.9 mV at the chosen point, and ota_op prints it for the own row ota_gate_bias, which is met at those corners and missed at sf and fs (-92.7 and 113.6 mV), where it stays in signoff/pending with the analysis in doc/neuron_ota.rst; the residue that it guards holds there (0.64 and 0.42 mV). Open: neuron_reset at every corner.
   * - R15
     - Where r is at or below a = 0.5, the update moves only bias-type parameters, but a Pelgrom offset figure depends on device areas alone. An input pair of 11.5 um2 or less gives 5 mV or more, so about 29% of starts drawn log-uniformly freeze until a refill replaces them.
     - Degrades the sizer and threshold_sigma.
     - A figure that depends on areas alone is held by the parameter ranges (each input device at least 100 um2), not by the specification.
     - tests/test_sizer_update.py: test_figure_of_a_non_bias_parameter_stays_below_a. sizing/miller_ota.toml holds its input pair to 8 um2 or more by the ranges of w1 and l1. sizing/neuron_ota.toml holds each input device to at least 100 um2 (w1 from 25 um with l1 from 4 um) and each mirror device to 16 um2 (design review N5) by their ranges; the chosen point has 179 um2 and 89 um2.
   * - R16
     - The kit's ss and ff library sections load different model cards, so alterparam cannot move one ngspice process from corner to corner. Both sections also load typical passives, so at ff_cold the sizer would see Cc 12% high and a phase margin about 2 deg better than sign-off measures.
     - Degrades phase_margin and the simulation counts of the proof.
     - Each corner has its own worker process, which sets the corner's capacitor and resistor values from the kit's passive-corner files, and every corner run counts as one simulation.
     - tests/test_sizer_signoff.py: test_corners_differ (UBW 21.04 against 25.49 MHz, phase margin 79.5 against 61.5 deg at the default point), test_engine_matches_signoff_sim at ss_hot and ff_cold (every figure to the last digit that ``signoff sim`` prints) and test_typical_passives_would_be_caught; tests/test_sizer_engine.py checks the passive files of each corner's header, and test_simulations_count counts every corner run. tests/test_neuron_ota_signoff.py holds the neuron OTA's template to ``signoff sim`` on the cells' schematics (every figure within 0.1%) and to the sign-off benches ota_ac, ota_loop, ota_psrr, ota_op and ota_slew (within 0.5%) at tt, ss_hot and ff_cold.
   * - R17
     - Plotted against iterations, as in Figure 4 of the paper, an iteration of the hybrid costs about 280 simulations and one of DE or PSO 20, so the curves do not compare like costs.
     - Degrades the comparison in the proof.
     - The proof plots against simulations as well as iterations and compares the methods at equal simulations.
     - runs/sizer_proof/before_seed1.md and before_seed1.png (the first proof), and runs/sizer_proof/mended_seed1.md and mended_seed1.png (after the mends of Q1 to Q5), with the best gain against iteration and against simulations, the best gain of each sizer at the simulations where DE and PSO end, and the full specification at the hybrid's simulation budget. runs/sizer_proof_figure4_150db.md repeats Figure 4 on a target that no sizer reaches.
   * - B1
     - Found by the guard_ring_switch testbench of the primitives. The drain junction of a 2 um / 0.5 um reset switch leaks about 12 pA at 125 C with 2.0 V across it. Switches S1 and S2, the dummy switch and the leak transistor each put a junction on the summing node, so about 13 pA each, 52 pA in all, is taken from a 2 nA input, 2.6% of the rate, and the rate budget had no line for it.
     - Degrades rate_error at ss_hot and 2 nA.
     - The rate budget at 2 nA counts the junction leakage of the four devices on VSUM (2.6%) beside charge injection (0.5%), and the switch drains are kept small.
     - Partly: the row switch_leakage of signoff/primitives.toml holds the switch's leakage to at most 20 pA at every corner (12.1 pA at ss_hot). Open in signoff/pending as lif_neuron:spec:rate_error: neuron_rate at ss_hot and 2 nA.
   * - P1
     - The README's first command, ``make``, passed on a fresh clone with an empty HOME, but ``make test`` stopped with "No module named pytest", because the Makefile's default python3 had klayout and numpy and no pytest. CI hid it by making its own virtual environment.
     - Blocks set-up by a new user.
     - The Makefile makes .venv and installs the package with its test dependencies there when .venv is missing or older than pyproject.toml, and uses it by default. .ci/run calls ``make build`` and ``make test`` as written, with no interpreter of its own, before it runs sign-off. The README says where PDK_ROOT is looked for, what build/ holds, what each verdict means and how long each command takes, and names the sizer, the neuron, models/, lef/ and OpenVAF as coming.
     - ``make`` and then ``make test`` on a fresh clone with an empty HOME and nothing else typed, and .ci/run on a fresh clone (both run for this change, see the README's timings).
   * - P2
     - The differential pair's rails ran S, DA, DB, B below the row and GA, GB above it, so the two sides had different neighbours. Extracted from test_differential_pair: drain to TAIL 5.95 fF (A) against 1.98 fF (B), drain to VDD 2.26 fF against 6.46 fF, gate to VSS 0.08 fF against 1.55 fF, and 5.5 fF from gate to gate. pair_offset is a DC test with both drains held and read 0.000 mV at all 11 crossing corners. In the OTA the tail node follows every reset step, so the imbalance becomes differential charge at every firing.
     - Degrades the OTA's reset and offset.
     - Every second finger of the pair is mirrored, the drain rails lie between two source rails (S, DA, DB, S, B), the gate rails are shielded by source rails (S, GA, S, GB, S), and the columns of both drains and of both gates are drawn to the same length. Extracted: drain to TAIL 5.288 fF on both sides, gate to VSS 0.077 fF on both, and 0.71 fF from gate to gate. A new row, pair_step_charge, holds the difference of the drains' charge from a 0.5 V common-mode step within 0.1 fC, against a hand figure of 0 for the matched drawing.
     - The row pair_step_charge (testbench pair_step, 0.0042 fC at every corner in ``signoff run signoff/primitives.toml``), the fault tests/faults/pair_one_sided_rails.patch that it catches at 1.70 to 1.74 fC, and tests/test_pair.py (rail order, equal crossings of both drain and both gate rails, mirror symmetry of the drawing).
   * - P3
     - Every MIM strap ran in the channel left of its column, so the routing repeated by translation, and group A's bus was 22.95 um long against 7.85 um for B. Extracted: A to BOT 36.92 fF against 35.83 fF for B, a systematic mismatch of +0.236%, 5.6 times the random sigma (0.043%). The row mim_mismatch allowed 0.5%.
     - Degrades the match of any capacitor pair built from the array.
     - The right half of the array is the mirror image of the left, each strap runs on the outer side of its column, and both buses span the outermost straps. A and B to BOT now differ by 0.0026 fF (-0.0006%). The row mim_mismatch is tightened from 0.5% to 0.1%, which the translated drawing fails at every corner by a factor of 2 or more.
     - The row mim_mismatch in ``signoff run signoff/primitives.toml``, the fault tests/faults/mim_translated_straps.patch that it catches at +0.206% to +0.272%, and the tests test_mim_array_straps_mirror_about_the_centre and test_mim_array_buses_are_one_length.
   * - P4
     - ``differential_pair(..., S='TAIL', B='TAIL')`` raised "a net is listed twice", because the pair listed its body rail without the check the mirror has, and every n-well ring was tied to VDD in the test cell generator. The OTA's PMOS input pair needs its own n-well on its common source: at ss_hot a pair with its body at VDD leaves the tail source about 0.74 V, and the tie gains about 0.26 V of VSG.
     - Blocks the OTA's input pair.
     - The pair draws no separate body rail when B is the source net. A ring takes any net, and each test cell takes its rings' nets from the TIE pins of the ring instances in its netlist and ties to a ring the source and body rails that carry its net. A missing ring, two rings of one kind or a ring that the layout does not draw is refused.
     - The tests test_pair_with_body_on_its_source, test_mirror_with_body_on_its_source, test_guard_ring_takes_any_net, test_pair_ring_takes_its_net_from_the_netlist, test_pair_ring_on_vdd_leaves_tail_untied, test_missing_ring_fails and test_two_rings_of_one_kind_fail. A test cell with the pair's well on TAIL is not signed off yet; the OTA will be.
   * - P5
     - dummies = 0 was inside the documented range of 0 to 4, but the schematic then wrote a dummy instance with mult = 0, and ngspice stopped with "delvto = -nan".
     - Blocks any block with a dummy-free mirror or pair.
     - Each mirror and pair has a second schematic without the dummy device, which an instance with dummies = 0 names (``schematic=current_mirror_n_no_dummies.sch``). xschem 3.4.7 cannot choose it from the value of dummies, so xschem/netlist.sh and the netlist reader refuse dummies = 0 on the schematic with the dummy, and dummies of 1 or more on the one without it.
     - tests/test_schematics.py: test sheets netlisted by xschem, an ngspice operating point at tt and tt_mm with finite currents in both mirrors and the pair, the refused sheets, and a layout built without dummies. tests/test_cells.py::test_mirror_without_dummies_from_its_own_subcircuit.
   * - P6
     - interdigitate() accepted patterns with two centroids: 1:1 gave R O (centroids 0 and 1), 3 reference and 1 output fingers gave centroids 2.33 and 2.67, 1 and 3 gave 1.0 and 1.67. A 1:1 NMOS mirror load with one finger a side, as an OTA may use, lands on exactly this case.
     - Degrades the offset of any mirror with two odd counts.
     - Two counts share a centroid in one row only when they are not both odd, so interdigitate() refuses two odd counts with a ValueError that says why and suggests an even count (for example 2 and 2 for a 1:1 mirror). The other counts keep their mirror-symmetric patterns.
     - tests/test_primitives.py: test_interdigitate_every_pair_up_to_16 (every pair from 1 to 16 both ways round, counts, symmetry, equal centroids and spread, with the refused pairs exactly the 64 with two odd counts), test_interdigitate_over_the_mirror_range and test_mirror_refuses_odd_fingers_with_odd_ratio.
   * - P7
     - pmos_mirror_sigma allowed 6.6% against 2.00% over 300 samples, and pmos_mirror_error_mid allowed 2.3% against 0.46% to 0.98% at the corners, so a mirror with twice the mismatch or half the output resistance passed both. The rows had been written for the 2 um drawing of the PMOS mirror.
     - Degrades every later row that relies on the primitives' rows.
     - Both rows are tightened to the hand figures of the 6 um drawing with their allowances: pmos_mirror_sigma to 2.6% (1.93% by hand, 35% above it), pmos_mirror_error_mid to 1.26% (0.97% by hand at the worst corner, 30% above it). Every other row was checked the same way: nmos_mirror_error_mid passed a doubled error at most corners and is tightened from 5.5% to 3.5%, mim_mismatch is tightened under P3, and a doubled error fails each of the others.
     - The tightened rows in ``signoff run signoff/primitives.toml`` and in the crossing run runs/primitives_crossings.md, and the limits of the primitives guide, which give each row's doubled-error figure.
   * - Z1
     - The hybrid sizer on sizing/miller_ota.toml at tt (seed 1, 20 units, 40 iterations) ended at a best distance of 0.2377 after 8080 simulations (power 0.112 mW, slew 13.3 V/us), and without refill no start of 20 reached the specification, though the hand-sized default point meets it. 197 of 200 random points had r at or below a, so nearly every unit moved its bias-type parameters only, and in the first update 10 of the 13 parameters did not move, Cc, Rz and w6 among them.
     - Degrades the sizer proof.
     - The PMOS tail and second-stage load (w5, w7, l5), which mirror the bias diode and set the branch currents, are bias-type in the problem file, as the paper counts the sizes of any bias circuit. Rows Z2 and Z3 are mended, and a, b, delta, gamma, step, alpha and max_step can be set on the command line for the proof's sweeps.
     - Open: the 20-start proof (dhovel:sizer:proof) must show whether seed 1 reaches the specification. tests/test_sizer_cli.py: test_accepted_setting_reaches_the_update and test_refused_setting_names_its_option.
   * - Z2
     - In the bias-only regime a type's correction and direction used the norm of every kept gradient in the type, including those of parameters with weight 0. The bias diode's wb and lb moved 0.034 and 0.056 in normalized units, against 0.189 for ibias, which is alone in its type, with gradients of the same size.
     - Degrades the sizer proof.
     - Each type is split into its bias-type part and its other part, each with its own norm, knee and max_step, so that the weights of equation (10) scale corrections computed over the parameters they apply to. A part of weight 0 moves nothing and enters no norm. Pruning works within parts.
     - tests/test_sizer_update.py: test_part_of_weight_zero_enters_no_norm, test_both_parts_move_just_above_a, test_prune_within_the_bias_part_of_a_type and test_worked_example.
   * - Z3
     - With a = 0, a finite-difference point met every bound (0.0987 mW, 60.41 dB, 27.8 MHz, 61.7 deg, 11.04 dB, 15.02 V/us), but the run reported a best distance of 0.0206, because only the units' own points updated the group's best.
     - Degrades the sizer proof.
     - Every point with figures that the sizer simulates, finite-difference points included, can become the group's best, and the run ends as soon as the best meets the specification. The guide states this as the project's addition to Algorithm 2.
     - tests/test_sizer_hybrid.py: test_probe_that_meets_the_spec_ends_the_run, test_probe_short_of_the_spec_is_best_and_the_run_goes_on, test_probe_worse_than_the_unit_is_not_best and test_better_probe_picked_in_either_order.
   * - Z4
     - The correction is taken where the boundary curve's slope is 1, while the paper, through its reference for the generalized boundary curve, takes the point of smallest curvature radius. The two differ near the specification (A* of 0.47 against 1.0 at D = 0.5, 0.40 against 0.66 at D = 1) and agree from D = 2.
     - Minor.
     - The guide states the reading and gives both criteria at five distances, computed by doc/knee_criteria.py. The curvature criterion is not offered as a setting.
     - doc/sizer.rst, section Reading of the update equations. Open: the curvature criterion as a setting, if the proof shows the slope criterion slows the units near the specification.
   * - Z5
     - The slew figure read exactly 0 for an edge that did not reach 1.1 V within 400 ns and for a fall from an output that never rose, at 34 of 80 random points at tt, which leaves the sizer no gradient there.
     - Minor.
     - An edge that falls short of 90% reads 2 V/us times the share of the way from 1.0 V to 90% that it covered, and a fall from an output that never rose to 1.9 V reads as the rise does. The fallback stays at or below 2 V/us, under the bound of 15 V/us, so it cannot pass a design. A follower whose output does not move at all still reads 0.
     - tests/test_sizing_miller_ota.py: test_a_dead_output_reads_no_slew and test_an_edge_either_side_of_the_window (2.3 V/us reads 2.3, 2.2 V/us reads 1.956).
   * - Z6
     - With 10 points a decade and a 5 ns step, the phase margin differed by up to 2.1 deg, the UBW by 3% and the slew by 4.3% from a sweep with 100 points a decade and a 0.5 ns step, over 80 points.
     - Minor for the phase margin figure.
     - The AC sweep has 50 points a decade and the transient a 1 ns step. A point costs about 0.2 s instead of 0.15 s.
     - tests/test_sizing_miller_ota.py, the stand-in tests against the transfer function. Open: a stand-in whose crossing falls between two points of the sweep.
   * - Z7
     - The reasons of failed points were kept but never shown, a run in which no point had figures ended in a TypeError, a unit whose start failed re-simulated the same point until theta, and a template that fails every point ran all iterations before saying so.
     - Minor.
     - The reasons are written to failures.txt in the run folder. A run without any figures ends with a message and status 3. A unit without a locked point whose point fails is stopped at once and refilled. A first batch of more than one point in which no point has figures at some corner stops the run with status 1.
     - tests/test_sizer_cli.py: test_no_figures_exits_non_zero and test_first_batch_without_figures_stops. tests/test_sizer_hybrid.py: test_failed_start_is_replaced_at_once and test_no_point_with_figures_gives_no_best. tests/test_sizer_engine.py: test_first_batch_all_failed_is_an_error, test_lone_failed_point_is_not_an_error and test_later_batch_all_failed_is_not_an_error.
   * - Z8
     - Each corner was cut into ceil(workers / corners) tasks, which gave 9 tasks on 8 workers. 80 points at 3 corners took 11.3 s on 4 workers in 6 tasks, against 9.4 s in 12.
     - Minor.
     - Each corner is cut into twice as many tasks as there are workers.
     - tests/test_sizer_engine.py: test_tasks_fill_the_pool. runs/sizer_throughput.md.
   * - Z9
     - A task that runs past 3600 s raises an error and ends the whole run, and the limit is in seconds.
     - Minor.
     - Not adopted. Voiding a point by a clock would make the result of a run depend on the load of the machine. The time-out stays a guard against a hung process, which stops the run with an error and never skips a point silently. No hang was seen in 280 random points at three corners.
     - None.
   * - Z10
     - The DE refill mutates the stopped unit's current point, which after a step back can be a point the unit itself rejected.
     - Minor.
     - The guide states the reading of "the sizes of the stopped unit" as its current point, as the paper words it.
     - doc/sizer.rst, section Group and refill.
   * - Q1
     - r is the worst ratio over every figure, so near the specification the bias weight 1 - r^3 tends to 0 and the bias parameters freeze. With slew = 10 + 4a + 8c (at least 15 V/us) and power = 0.08 + 0.04a (at most 0.1 mW), a bias-type and c not, starts with the power just over its bound and the slew short stall at a distance of 0.002 to 0.014. Starts 0, 6, 16, 17 and 19 of the first proof end in this pattern.
     - Blocks the proof's count.
     - One distance is shared by every part with the weights inside the linearized error (share = distance), so the weights divide the correction between the parts and a part whose partners have no gradient takes all of it. a = 0.5 and b = 3 are kept. share = part keeps the first reading for Table 2.
     - tests/test_sizer_update.py: test_bias_weights_do_not_freeze_the_bias_near_the_specification, four starts, each reaching 0 within 20 updates where the first reading stalls. runs/sizer_proof.md.
   * - Q2
     - Every part's correction removes the whole distance along its own gradient and the moves are added, so the linear model predicts several times the distance removed, and a part with a thousandth of another's gradient makes the largest move, held only by max_step.
     - Degrades every run (overshoot, step-backs, units ending at theta).
     - One lambda over every part (share = distance), which gives each parameter the move -y w_j^2 g_j / S and removes at most the distance in the linear model. max_step now holds the length of the whole move.
     - tests/test_sizer_update.py: test_parts_share_one_distance (gradients -100, -3 and -0.1 in three parts, in three orders) and test_worked_example_mended.
   * - Q3
     - In a part of two, pruning compares each gradient with the other alone: (-0.02, -0.5) drops the strong gradient, and (-0.5, 0) leaves nothing to move.
     - Degrades the update where parts have two members.
     - No pruning in a part of fewer than three members that have a gradient (prune_members = 3). prune_members = 2 keeps the literal reading.
     - tests/test_sizer_update.py: test_pruning_keeps_the_strong_gradient_in_a_part_of_two (both vectors in both orders) and test_pruning_still_applies_in_a_part_of_three.
   * - Q4
     - The knee was taken where the boundary curve's slope is 1, whereas the paper takes the point of smallest curvature radius. For a distance under about 0.91 the paper's rule takes the whole linearized step and the slope rule about half of it.
     - Degrades convergence speed.
     - The paper's rule is the default (knee = curvature), and knee = slope keeps the first reading. The proof runs the deterministic update alone with both.
     - tests/test_sizer_update.py: test_knee_at_the_smallest_radius (the table of doc/sizer.rst) and test_knee_against_differences_on_a_grid (against doc/knee_criteria.py). runs/sizer_proof.md, table Knee rules compared.
   * - Q5
     - An upper bound's shortfall is unbounded. Power of 1.29 mW against 0.1 mW gave a distance of 15.55 and a knee fraction of 0.013, below the 0.02 finite-difference step, so the unit stopped after 6 iterations near its start.
     - Degrades far starts.
     - The gradient and the correction see log(1 + s) for each shortfall s (shortfall = log). The reported distance is unchanged, and doc/sizer.rst gives both. shortfall = linear keeps the first reading.
     - tests/test_sizer_update.py: test_far_start_reaches_its_bound (power 10 times its bound, at its bound after 4 updates, where the first reading is still short after 20) and test_working_distance.
   * - Q6
     - The distance is a sum of hinge shortfalls, so its gradient does not see a figure that is met. Near this OTA's specification the power sits on its bound while the slew, gain and phase margin sit within a few percent of theirs. A step that removes the power's shortfall pushes one of the met figures across its bound, the next gradient points another way, and the unit alternates between gradient steps and step-backs until theta ends it. After the mends of Q1 to Q5 the deterministic update alone reached the specification from 0 of 20 starts on each of seeds 1, 2 and 3, and the hybrid reached it on none of them within 40 iterations.
     - Blocks the proof's aims (at least 10 of 20 starts, and the hybrid's median simulations at most DE's).
     - Open, no fix adopted. Four trials on the first 10 starts of seed 1, none kept in the code, reached the specification from at most 1 start: a margin inside each bound in the working shortfall (0.05 and 0.2), an adaptive step that halves after each step-back, a max_step of 0.1 and 0.05, and a least-norm step on the gradients of every short or nearly short figure.
     - runs/sizer_proof.md (Discussion) and its per-run reports under runs/sizer_proof/.
   * - N1
     - The PMOS diode, tail and load sat at L = 2 um, a model bin edge where the kit's substrate current for W of 3 um or more drops out. The OTA's gain at tt read 73.1, 92.1 and 79.0 dB at L = 1.9, 2.0 and 2.1 um, and its current at ff_cold 19.7, 16.0 and 16.8 uA. A netlist that writes the size as a number and one that writes it as an expression select different bins.
     - Degrades ota_dc_gain and ota_current.
     - The PMOS length lb of the sizing problem ranges from 3 to 8 um, and every size of the cells lies more than 1% from a bin edge. The NMOS bias diode moved from L = 4 um to 4.5 um.
     - tests/test_neuron_cells.py: test_sizes_off_bin_edges for each cell and test_off_edges_limits.
   * - N2
     - With its inverting input on VDD the follower rails, yet ota_offset gave a sigma of 0.47 mV over 40 samples and passed ota_offset_sigma, and the template read a PSRR of 52.5 dB.
     - Degrades ota_offset_sigma and psrr (a broken design reads well).
     - ota_psrr prints no psrr_db unless the follower's output is within 50 mV of VREF, and the own row ota_offset_range holds every one of the 40 samples within 15 mV, six times the OTA's sigma share.
     - tests/test_ota_benches.py: test_railed_follower_fails_psrr_and_offset.
   * - N3
     - ota_current counted the bias cell and IBIAS against 12 uA, while the budget gives the bias its own 2 uA and the OTA 12 uA. The plan's nominal OTA (tail 4 uA, second stage 8 uA) then read 14.7 uA at tt, and the sizer had no room for the UBW aim (the DE run of attempt 1 stopped with only UBW short, at 3.8 MHz).
     - Degrades the sizing problem.
     - ota_current and the sizer's current_ua measure the OTA alone, the tail and second-stage currents that it mirrors from the bias cell. ota_op prints the bias cell's own current beside it.
     - ota_op at every corner; runs/neuron_ota_sizing.md (attempts 1 and 3).
   * - N4
     - The UBW aim of 6.4 MHz stood in for the tracking budget Cc*IIN/(C*gm1), but the open-loop UBW with 1 pF reads lower than gm1/(2*pi*Cc) (6.99 against 9.0 MHz at tt), and at the default point VSUM tracked 4.5 mV below VREF at ss_hot, inside the 5 mV budget, while the UBW aim failed.
     - Degrades the sizing problem (costs current).
     - The sizing problem takes the tracking error from its reset transient (VREF less VSUM during the ramp, at most 5 mV) and keeps UBW at the 5 MHz that phase B needs.
     - sizing/neuron_ota.toml (tracking_mv, ubw_mhz); runs/neuron_ota_sizing.md.
   * - N5
     - The Pelgrom offset figure depends mostly on areas. At w3 = 1 um and l3 = 1 um it read 8.9 mV, so r = 0.25 and only bias-type parameters could move, which cannot mend it (R15).
     - Degrades the sizer.
     - The NMOS mirror is held to at least 16 um2 by its ranges (w3 and l3 from 4 um), and the figure's aim is 2.05 mV.
     - sizing/neuron_ota.toml; runs/neuron_ota_sizing.md.
   * - N6
     - Nothing checked the 0.3 V of input common-mode headroom in the budget. At lb = 8, wb = 1, w5 = 4 and w7 = 8 the tail kept 0.23 V at ss_hot while every figure passed, and the load kept 0.2 V with VMEM at 2.05 V.
     - Degrades (a budget line was not verified).
     - The sizing problem's headroom_v, VSD less VDSAT of the tail with the inputs at VREF and of the load with VMEM at 2.0 V, is at least 0.3 V at every corner it sizes.
     - sizing/neuron_ota.toml; runs/neuron_ota_sizing.md.
   * - N7
     - The residue read 20 ns after release hides a slow OTA. At w1 = 25, l1 = 10 and cc = 12 it read 0.15, 1.80 and 1.16 mV at tt, ss_hot and ff_cold, but the voltage across the membrane less the ramp drifted to -4.9 mV (tt) and -6.3 mV (ff_cold) by 200 ns.
     - Degrades reset_residue.
     - The sizer's residue_mv is the larger magnitude of the readings 20 ns and 200 ns after S1 opens. The row reset_residue keeps the plan's wording.
     - sizing/neuron_ota.toml; open: neuron_reset.
   * - N8
     - tests/test_neuron_ota_signoff.py compared the sizer's template only with the same template under signoff sim, so nothing tied it to the six sign-off benches. In tests/test_ota_hand.py a hand second pole halved from 12.2 MHz would still have passed at a factor of 1.5.
     - Degrades coverage.
     - The test compares the sizer's gain, UBW, phase margin, PSRR, current, gate bias and slew with ota_ac, ota_loop, ota_psrr, ota_op and ota_slew at tt, ss_hot and ff_cold. The hand second pole counts the capacitance at FIRST, gm6*Cc/(C1*CL + Cc*(C1 + CL)), the hand UBW counts that pole, and the factor is 1.3.
     - tests/test_neuron_ota_signoff.py: test_sizer_matches_signoff_benches; tests/test_ota_hand.py.
   * - N9
     - signoff/pending quoted figures of an older point, and an offset aim of 2.2 mV leaves about a 15 to 20% chance that the 40-sample estimate exceeds 2.5 mV (the bench gave 2.53 mV over 300 samples where the Pelgrom figure read 2.38 mV).
     - Cosmetic (pending); degrades ota_offset_sigma (aim).
     - Pending rows were written again from the final run, and the offset aim is 2.05 mV.
     - signoff/pending; runs/neuron_ota_sizing.md (300-sample run at the chosen point).
   * - N10
     - Found by the first sizing run: 5 of 20 starts of seed 1 gave no figures, with 'Timestep too small ... trouble with node vpha#branch' at the transient's first timepoint. The transient failed after an AC analysis once alterparam and reset had run, and, in a process that had simulated another point, whenever a loop copy held a railed OTA on its 1 GH inductor.
     - Blocked the sizing run (a quarter of the starts stopped at once).
     - The template runs its transient before its AC analysis and gives the loop copies a 1 GOhm DC path instead of the 1 GH inductor; the sign-off bench keeps the inductor, and the two agree in phase margin to 0.03 deg.
     - 40 starts at three corners all with figures (the check in runs/neuron_ota_sizing.md); tests/test_neuron_ota_signoff.py (pm_deg against ota_loop).
   * - N11
     - Found by the comparison of N8: benches/ota_slew.sp searched the falling edge from the start of the transient, found the output's crossing of 1.1 V during the rise, and printed a fall time of -401.6 ns. The stretch row took the rise alone. benches/ota_hand.sp had the same fault.
     - Degrades ota_slew (stretch).
     - Each edge is searched from its own step (td = 20 ns and 420 ns).
     - tests/test_neuron_ota_signoff.py: test_sizer_matches_signoff_benches (slew_vus); tests/test_ota_hand.py (fall_vus).
   * - N12
     - The template's offset figure read gm of devices named as in its own flat subcircuit (xp.xpa), which signoff sim with xschem's netlists does not have, so the same template could not run on the schematics.
     - Blocked R16's comparison.
     - The template builds its cells from the primitives as xschem netlists them, with the schematics' instance names, and a test holds every kit device of the schematics equal to the template's at its default point.
     - tests/test_neuron_cells.py: test_cell_matches_template; tests/test_neuron_ota_signoff.py.
