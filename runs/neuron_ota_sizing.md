# Sizing of the neuron OTA

The neuron's OTA, its bias cell and the membrane were sized on sizing/neuron_ota.toml at tt, ss_hot and ff_cold, each figure the worst of the three, by the hybrid sizer from seed 1 and by DE from the same 20 starts with the same simulation budget. DE met every aim after 4860 simulations. The hybrid did not, and stopped after its 15 iterations at a distance of 3.25. The design is DE's best point, rounded off the kit's model bin edges.

## Problem

The problem file and template as run are those of commit 929eff5 (the later commits changed only the template's default point). It has 12 parameters and 10 scored figures, with UBW and slew reported at every point. The aims leave room for extraction and the sf and fs corners: DC gain at least 64 dB, phase margin of the integrator loop at VMEM = 1.0 V and 2.0 V at least 65 deg, PSRR at 10 kHz at least 44 dB, the OTA's current at most 12 uA, the second-stage gate bias within 20 mV of VREF, the residue of the reset transient (S1, S2, S3 and the dummy switch as kit devices, phase A 30 ns, phase B 70 ns, IIN = 200 nA) within 2 mV 20 ns and 200 ns after release, the Pelgrom offset estimate at most 2.05 mV, UBW at least 5 MHz, the tracking error during the ramp at most 5 mV and the tail's and load's headroom at least 0.3 V. Each input device is at least 100 um2 and each mirror device at least 16 um2 through the ranges.

## Commands

Both ran at the same time on the project's 8-core machine, from the root of the repository, while other work used the remaining core:

    python -m dhovel.sizer sizing/neuron_ota.toml --seed 1 --iterations 15 --workers 4
    python -m dhovel.sizer sizing/neuron_ota.toml --sizer de --seed 1 --budget 11700 --workers 3

The budget, 11700 simulations, is the most the hybrid can take in 15 iterations (15 x 20 units x 13 points x 3 corners). One simulation is one point at one corner, about 1.6 s of one core with this template.

## Results

| Sizer | Aims met | Simulations | Iterations | Wall time | Best distance |
|---|---|---|---|---|---|
| hybrid, seed 1 | no | 9648 (all it took) | 15 | 62 min 17 s, 4 workers | 3.251, from a finite-difference point |
| DE, seed 1 | yes | 4860 | 81 | 45 min 21 s, 3 workers | 0 |

Best distance against simulations:

| Simulations | 780 | 1560 | 3120 | 4860 | 9648 |
|---|---|---|---|---|---|
| hybrid | 8.367 | 5.469 | 4.397 | 3.390 | 3.251 |
| DE | 0.898 | 0.457 | 0.0078 | 0 | |

The hybrid's units move slowly through a problem of ten figures at three corners, much as the proof found on the Miller OTA (runs/sizer_proof.md and design review Q6), and several units stopped at theta and were refilled without getting below a distance of 3.

Figures of each run's best point at each corner, from `python -m dhovel.sizer sizing/neuron_ota.toml --point ...` with the point's values:

| Figure | Aim | hybrid tt | hybrid ss_hot | hybrid ff_cold | DE tt | DE ss_hot | DE ff_cold |
|---|---|---|---|---|---|---|---|
| gain_db | >= 64 | 98.20 | 95.36 | 99.90 | 89.54 | 86.36 | 91.65 |
| pm_deg | >= 65 | 73.01 | 84.51 | 65.62 | 85.02 | 77.44 | 66.54 |
| psrr_db | >= 44 | 97.60 | 97.10 | 97.40 | 82.68 | 81.26 | 83.87 |
| current_ua | <= 12 | 24.84 | 25.54 | 24.17 | 11.55 | 11.46 | 11.66 |
| gate_bias_mv | <= 20 | 8.77 | 41.59 | 35.66 | 4.28 | 8.39 | 0.33 |
| residue_mv | <= 2 | 0.378 | 2.404 | 2.389 | 0.377 | 0.982 | 0.744 |
| offset_mv | <= 2.05 | 2.393 | 2.194 | 2.573 | 1.555 | 1.524 | 1.593 |
| ubw_mhz | >= 5 | 4.921 | 4.314 | 6.025 | 7.817 | 8.619 | 8.940 |
| tracking_mv | <= 5 | 6.054 | 7.250 | 5.444 | 3.140 | 3.823 | 2.800 |
| headroom_v | >= 0.3 | 0.677 | 0.371 | 1.002 | 0.854 | 0.551 | 1.153 |
| slew_vus | reported | 5.237 | 4.283 | 5.842 | 4.134 | 3.772 | 4.402 |

The hybrid's best point holds the current at twice its bound, and its offset, UBW, tracking error, gate bias and residue miss as well.

## Chosen point

DE's best point is wb = 2.294, lb = 5.448, w5 = 11.13, w7 = 14.5, w1 = 39.26, l1 = 4.572, w3 = 11.43, l3 = 7.776, l6 = 1.007, w6 = 2.502, cc = 7.851 and rz = 8.792 um. Its driver length of 1.007 um lies 0.7% from the bin edge at 1 um, so the sizes were rounded to wb = 2.29, lb = 5.45, w5 = 11.12, w7 = 14.48, w1 = 39.26, l1 = 4.57, w3 = 11.44, l3 = 7.78, l6 = 1.05, w6 = 2.52, cc = 7.85 and rz = 8.79 um, which also gives per-finger widths of two decimals. The rounded point, now the template's default and the schematics' sizes, meets every aim (`python -m dhovel.sizer sizing/neuron_ota.toml --point`):

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| gain_db | 90.07 | 86.84 | 92.20 |
| pm_deg | 84.57 | 76.41 | 65.93 |
| psrr_db | 82.70 | 81.28 | 83.88 |
| current_ua | 11.55 | 11.47 | 11.67 |
| gate_bias_mv | 10.38 | 2.223 | 5.873 |
| residue_mv | 0.380 | 1.007 | 0.780 |
| offset_mv | 1.555 | 1.524 | 1.592 |
| ubw_mhz | 7.753 | 8.553 | 8.873 |
| tracking_mv | 3.118 | 3.789 | 2.779 |
| headroom_v | 0.854 | 0.551 | 1.153 |
| slew_vus | 4.127 | 3.766 | 4.394 |

Its figures on the schematics at all five corners, from the sign-off benches, are in doc/neuron_ota.rst.

## Attempts

The problem was changed twice before the runs above, each time after a run showed what held it back. Each attempt ran both sizers with the commands above, from the same seed.

| Attempt | Problem | Stopped after | Best distance | Held back by |
|---|---|---|---|---|
| 1 | commit f20205b: one length for the NMOS mirror and the driver, the current counting the bias cell and IBIAS against 12 uA, UBW at least 6.4 MHz | 19.5 min: hybrid 3528 simulations, DE 2340 | hybrid 1.818, DE 0.416 | DE's best missed UBW most (3.80 against 6.4 MHz, at 11.4 uA with the bias cell), with the phase margin (64.57 deg) and the offset (2.208 mV) just short; the driver shared the mirror's long length, and the current left little for the tail |
| 2 | commit 859557f: the driver's length apart, the OTA's current without the bias cell | 7.5 min: hybrid 780, DE 900 | hybrid 2.929, DE 0.998 | stopped when a review of the problem (design review N1 to N7) changed it again, before either converged |
| 3 | commit 929eff5: PMOS lengths from 3 um, mirror devices from 16 um2, tracking error and headroom as figures, UBW at 5 MHz, residue also 200 ns after release, offset aim 2.05 mV | the runs above | hybrid 3.251, DE 0 | |

Two starts of runs on the first problem were stopped within minutes, because 5 of the 20 starts had no figures (design review N10), and are not counted as attempts.

## Gate bias at sf and fs

The sizing corners do not include sf and fs, where the chosen point's gate bias is -92.7 mV and 113.6 mV (doc/neuron_ota.rst). To see how far the gate bias can come at those corners, DE ran once more from seed 1 on a copy of the problem whose corners are all five locked ones, with a budget of 6000 simulations (32 min 4 s, 6 workers):

    python -m dhovel.sizer build/sizer/neuron_ota_five.toml --sizer de --seed 1 --budget 6000 --workers 6

The copy differs from sizing/neuron_ota.toml only in its corners line and in absolute paths to the template and the limits file. It ended at a distance of 2.153 after 6000 simulations, with the gate bias at 58.4 mV at its worst corner, the phase margin at 51.5 deg, the offset estimate at 2.082 mV and UBW at 4.96 MHz, so it met neither the gate bias at sf and fs nor the other aims. One point had no figures, because its transient stopped at 791 ns with a timestep too small (fs). Together with the chosen point (113.6 mV at fs) and a sweep of the driver's length and width (doc/neuron_ota.rst, closest 55.3 mV at sf with 26 deg of margin), this is the third recorded attempt at the row ota_gate_bias at sf and fs, which stays in signoff/pending.
