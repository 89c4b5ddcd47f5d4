# Crossings of the neuron OTA

The OTA's benches (ota_ac, ota_loop, ota_psrr, ota_slew, ota_op and ota_offset) were run once outside CI on the schematics of miller_ota, bias and membrane at the chosen point, at the five locked corners and at the crossings of the operating range defined in runs/crossings/corners.toml: slow and cold (ss_cold), fast and hot at low supply (ff_hot), passives against transistors (ss_hot_caplow, ff_cold_caphigh), and the skewed corners at the opposite temperatures (sf_hot, fs_cold). The layouts are not drawn yet, so every figure is the schematic's.

Command, from the project's root after `make build`:

    signoff run runs/crossings/neuron_ota_crossings.toml --only spec

It ended `SIGNOFF FAIL neuron_ota_crossings`, because this configuration has no pending list, so the rows that need a layout or a neuron bench fail as well. On the schematics every OTA row was met at every corner except ota_gate_bias, which holds at tt, ss_hot, ff_cold and both passive crossings and misses at every other corner. The table gives each row's figure at each corner, the phase margin as the smaller of its two operating points; ota_ubw and ota_slew are stretch rows.

| Row | tt | ss_hot | ff_cold | sf | fs | ss_cold | ff_hot | ss_hot_caplow | ff_cold_caphigh | sf_hot | fs_cold |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ota_dc_gain | 90.07 | 86.84 | 92.2 | 90.09 | 89.83 | 92.15 | 86.7 | 86.84 | 92.2 | 86.77 | 92.01 |
| phase_margin | 84.57 | 76.4 | 65.93 | 78.89 | 88.85 | 86.2 | 85.19 | 74.39 | 73.61 | 88.09 | 77.89 |
| psrr | 82.7 | 81.28 | 83.88 | 82.59 | 82.82 | 83.88 | 81.15 | 81.16 | 83.96 | 81.09 | 84.01 |
| ota_current | 11.55 | 11.47 | 11.67 | 11.54 | 11.56 | 11.41 | 11.54 | 11.47 | 11.67 | 11.49 | 11.65 |
| ota_gate_bias | 10.38 | -2.223 | 5.873 | -92.69 | 113.6 | 106.1 | -114.3 | -2.223 | 5.873 | -163.4 | 159 |
| ota_ubw | 7.755 | 8.555 | 8.876 | 7.226 | 8.719 | 11.92 | 7.731 | 8.737 | 7.627 | 6.943 | 8.59 |
| ota_slew | 4.125 | 3.766 | 4.394 | 4.135 | 4.106 | 3.697 | 4.293 | 4.166 | 3.881 | 3.992 | 4.021 |

The gate bias follows the NMOS threshold of the driver. The sizing corners pair a slow process with heat and a fast one with cold, whose threshold shifts cancel, while the skewed corners and the crossings add them, so the bias moves by 90 to 165 mV there. The row exists because the Miller capacitor, shorted in phase A, should hold almost nothing when the OTA has settled. The sizing template's reset transient, run at the crossings (`python -m dhovel.sizer` with `--point` on a copy of sizing/neuron_ota.toml whose corners are the six crossings), gives a residue of at most 1.74 mV (sf_hot), inside the 2 mV share of the sizing problem and the 3 mV of reset_residue:

| Figure | ss_cold | ff_hot | ss_hot_caplow | ff_cold_caphigh | sf_hot | fs_cold |
|---|---|---|---|---|---|---|
| gate bias (mV, magnitude) | 106.1 | 114.3 | 2.2 | 5.9 | 163.4 | 159.0 |
| residue (mV) | 0.71 | 1.59 | 1.16 | 0.54 | 1.74 | 0.63 |
| tracking error (mV) | 2.71 | 3.80 | 3.65 | 2.77 | 3.91 | 2.54 |
| headroom (V) | 0.46 | 0.56 | 0.55 | 1.15 | 0.54 | 1.19 |

The miss of ota_gate_bias at sf and fs is listed in signoff/pending, and the neuron's own crossing run (dhovel:crossings:lif_neuron) is still to be made once the neuron is built.
