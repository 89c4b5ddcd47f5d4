# Crossings of the primitive test cells

The testbenches of the primitive test cells were run once outside CI at the crossings of the operating range as well as at the five locked corners. The crossing corners are defined in runs/crossings/corners.toml: slow and cold (ss_cold), fast and hot at low supply (ff_hot), passives against transistors (ss_hot_caplow, ff_cold_caphigh), and the skewed corners at the opposite temperatures (sf_hot, fs_cold). Every row was met at every corner on the extracted netlists. The run was made again after the pair was rewired and the MIM array mirrored, with the new row pair_step_charge and the tightened rows, on the drawings that `signoff run signoff/primitives.toml` signs off.

Command, from the project's root after `make build`:

    signoff run runs/crossings/primitives_crossings.toml --only spec -j 3

It ended `PASS spec 17 of 17 items passed` and `SIGNOFF PARTIAL primitives_crossings` (only spec was run). The table below is the run's spec/table.md.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| NMOS reset switch on-resistance, gate at VDD, source at 1.0 V, drain 10 mV above | at most 4.29 | 3.0932 | kOhm | ss_hot | 1.0588 | 3.0932 | met |
| PMOS on-resistance, gate at 0 V, source at 2.0 V, drain 10 mV below, body at VDD | at most 6.7 | 5.0872 | kOhm | sf_hot | 3.5877 | 5.0872 | met |
| NMOS drain current with the gate at 0 V, source at 1.0 V, drain at 2.0 V | at most 20 | 12.124 | pA | ff_hot | 0.0019984 | 12.124 | met |
| NMOS 1:2 ratio error, 1 uA in, output held at the diode voltage | at least -0.2, at most 0.2 | 7.939e-10 | % | sf_hot | -7.6735e-10 | 7.939e-10 | met |
| PMOS 1:2 ratio error, 1 uA in, output held at the diode voltage | at least -0.2, at most 0.2 | 6.2044e-10 | % | sf | -5.9388e-10 | 6.2044e-10 | met |
| NMOS 1:2 ratio error, 1 uA in, output at VDD/2 | at least 0, at most 3.5 | 2.8972 | % | sf_hot | 1.7963 | 2.8972 | met |
| PMOS 1:2 ratio error, 1 uA in, output at VDD/2 | at least 0, at most 1.26 | 1.0543 | % | fs_cold | 0.20676 | 1.0543 | met |
| Sigma of the NMOS ratio error, 40 mismatch samples | at most 8.4 | 5.8394 | % | tt, sigma of 40 samples | 5.8394 | 5.8394 | met |
| Sigma of the PMOS ratio error, 40 mismatch samples | at most 2.6 | 1.8135 | % | tt, sigma of 40 samples | 1.8135 | 1.8135 | met |
| PMOS pair input offset, tail 4 uA, inputs at 1.0 V, drains held at 0.5 V | at least -0.2, at most 0.2 | 0 | mV | tt | 0 | 0 | met |
| Sigma of the PMOS pair input offset, 40 mismatch samples | at most 2.7 | 1.8052 | mV | tt, sigma of 40 samples | 1.8052 | 1.8052 | met |
| Difference of the two drains' charge from a 0.5 V common-mode step on both gates, tail 4 uA | at least -0.1, at most 0.1 | 0.004245 | fC | fs | 0.004243 | 0.004245 | met |
| Capacitance of group A (8 units of 5 x 5 um) to BOT, with its wiring | at least 356, at most 545 | 528.24 | fF | ss_hot | 401.34 | 528.24 | met |
| Capacitance of group B (8 units of 5 x 5 um) to BOT, with its wiring | at least 356, at most 545 | 528.25 | fF | ss_hot | 401.34 | 528.25 | met |
| Difference of groups A and B over their mean | at least -0.1, at most 0.1 | -0.00064783 | % | ff_cold | -0.00064783 | -0.0004922 | met |
| Sigma of the A to B difference, 40 mismatch samples | at most 0.06 | 0.046051 | % | tt, sigma of 40 samples | 0.046051 | 0.046051 | met |

Per-corner values of the run:

```
row,where,value,unit,netlist
switch_ron,tt,1.6777061501,kOhm,layout
switch_ron,ss_hot,3.0932067217,kOhm,layout
switch_ron,ff_cold,1.058771726,kOhm,layout
switch_ron,sf,1.5495554467,kOhm,layout
switch_ron,fs,1.8340644666,kOhm,layout
switch_ron,ss_cold,1.756909914,kOhm,layout
switch_ron,ff_hot,2.5292107574,kOhm,layout
switch_ron,ss_hot_caplow,3.0932067217,kOhm,layout
switch_ron,ff_cold_caphigh,1.058771726,kOhm,layout
switch_ron,sf_hot,2.5147638336,kOhm,layout
switch_ron,fs_cold,1.2079101529,kOhm,layout
pmos_ron,tt,4.334890638,kOhm,layout
pmos_ron,ss_hot,5.0314729418,kOhm,layout
pmos_ron,ff_cold,3.6959998149,kOhm,layout
pmos_ron,sf,5.007419647,kOhm,layout
pmos_ron,fs,3.8188888429,kOhm,layout
pmos_ron,ss_cold,3.9852591268,kOhm,layout
pmos_ron,ff_hot,4.1339786207,kOhm,layout
pmos_ron,ss_hot_caplow,5.0314729418,kOhm,layout
pmos_ron,ff_cold_caphigh,3.6959998149,kOhm,layout
pmos_ron,sf_hot,5.0872316243,kOhm,layout
pmos_ron,fs_cold,3.587651505,kOhm,layout
switch_leakage,tt,0.0022343238371,pA,layout
switch_leakage,ss_hot,12.123614612,pA,layout
switch_leakage,ff_cold,0.0019984014443,pA,layout
switch_leakage,sf,0.0022343238371,pA,layout
switch_leakage,fs,0.0022343238371,pA,layout
switch_leakage,ss_cold,0.0019984014443,pA,layout
switch_leakage,ff_hot,12.123635429,pA,layout
switch_leakage,ss_hot_caplow,12.123614612,pA,layout
switch_leakage,ff_cold_caphigh,0.0019984014443,pA,layout
switch_leakage,sf_hot,12.12362849,pA,layout
switch_leakage,fs_cold,0.0019984014443,pA,layout
nmos_mirror_error,tt,-2.469358051e-10,%,layout
nmos_mirror_error,ss_hot,1.0000889006e-10,%,layout
nmos_mirror_error,ff_cold,-7.673528479e-10,%,layout
nmos_mirror_error,sf,-2.469358051e-10,%,layout
nmos_mirror_error,fs,4.4695358525e-10,%,layout
nmos_mirror_error,ss_cold,1.0000889006e-10,%,layout
nmos_mirror_error,ff_hot,-5.938805003e-10,%,layout
nmos_mirror_error,ss_hot_caplow,1.0000889006e-10,%,layout
nmos_mirror_error,ff_cold_caphigh,-7.673528479e-10,%,layout
nmos_mirror_error,sf_hot,7.9389828045e-10,%,layout
nmos_mirror_error,fs_cold,-4.204081527e-10,%,layout
pmos_mirror_error,tt,2.7349233989e-10,%,layout
pmos_mirror_error,ss_hot,1.8673951274e-10,%,layout
pmos_mirror_error,ff_cold,2.7349233989e-10,%,layout
pmos_mirror_error,sf,6.2043703508e-10,%,layout
pmos_mirror_error,fs,1.0000889006e-10,%,layout
pmos_mirror_error,ss_cold,1.3278267375e-11,%,layout
pmos_mirror_error,ff_hot,-2.469358051e-10,%,layout
pmos_mirror_error,ss_hot_caplow,1.8673951274e-10,%,layout
pmos_mirror_error,ff_cold_caphigh,2.7349233989e-10,%,layout
pmos_mirror_error,sf_hot,1.0000889006e-10,%,layout
pmos_mirror_error,fs_cold,-5.938805003e-10,%,layout
nmos_mirror_error_mid,tt,2.5592708155,%,layout
nmos_mirror_error_mid,ss_hot,2.388281277,%,layout
nmos_mirror_error_mid,ff_cold,2.8692456974,%,layout
nmos_mirror_error_mid,sf,2.8702519543,%,layout
nmos_mirror_error_mid,fs,2.2718869759,%,layout
nmos_mirror_error_mid,ss_cold,1.796341773,%,layout
nmos_mirror_error_mid,ff_hot,2.7242641373,%,layout
nmos_mirror_error_mid,ss_hot_caplow,2.388281277,%,layout
nmos_mirror_error_mid,ff_cold_caphigh,2.8692456974,%,layout
nmos_mirror_error_mid,sf_hot,2.8971746295,%,layout
nmos_mirror_error_mid,fs_cold,2.4416367752,%,layout
pmos_mirror_error_mid,tt,0.64788296023,%,layout
pmos_mirror_error_mid,ss_hot,0.45527860858,%,layout
pmos_mirror_error_mid,ff_cold,0.97694494527,%,layout
pmos_mirror_error_mid,sf,0.49847638501,%,layout
pmos_mirror_error_mid,fs,0.80264153146,%,layout
pmos_mirror_error_mid,ss_cold,0.20676424107,%,layout
pmos_mirror_error_mid,ff_hot,0.61248251177,%,layout
pmos_mirror_error_mid,ss_hot_caplow,0.45527860858,%,layout
pmos_mirror_error_mid,ff_cold_caphigh,0.97694494527,%,layout
pmos_mirror_error_mid,sf_hot,0.39640072302,%,layout
pmos_mirror_error_mid,fs_cold,1.0542955443,%,layout
nmos_mirror_sigma,"tt, sigma of 40 samples",5.839372967572624,%,layout
pmos_mirror_sigma,"tt, sigma of 40 samples",1.8135382372907753,%,layout
pair_offset,tt,0.0,mV,layout
pair_offset,ss_hot,0.0,mV,layout
pair_offset,ff_cold,0.0,mV,layout
pair_offset,sf,0.0,mV,layout
pair_offset,fs,0.0,mV,layout
pair_offset,ss_cold,0.0,mV,layout
pair_offset,ff_hot,0.0,mV,layout
pair_offset,ss_hot_caplow,0.0,mV,layout
pair_offset,ff_cold_caphigh,0.0,mV,layout
pair_offset,sf_hot,0.0,mV,layout
pair_offset,fs_cold,0.0,mV,layout
pair_offset_sigma,"tt, sigma of 40 samples",1.8051512656554398,mV,layout
pair_step_charge,tt,0.004244,fC,layout
pair_step_charge,ss_hot,0.004244,fC,layout
pair_step_charge,ff_cold,0.004244,fC,layout
pair_step_charge,sf,0.004244,fC,layout
pair_step_charge,fs,0.004245,fC,layout
pair_step_charge,ss_cold,0.004244,fC,layout
pair_step_charge,ff_hot,0.004243,fC,layout
pair_step_charge,ss_hot_caplow,0.004244,fC,layout
pair_step_charge,ff_cold_caphigh,0.004244,fC,layout
pair_step_charge,sf_hot,0.004244,fC,layout
pair_step_charge,fs_cold,0.004244,fC,layout
mim_cap_a,tt,461.8245,fF,layout
mim_cap_a,ss_hot,528.243346,fF,layout
mim_cap_a,ff_cold,401.339576,fF,layout
mim_cap_a,sf,461.8245,fF,layout
mim_cap_a,fs,461.8245,fF,layout
mim_cap_a,ss_cold,528.243346,fF,layout
mim_cap_a,ff_hot,401.339576,fF,layout
mim_cap_a,ss_hot_caplow,401.339576,fF,layout
mim_cap_a,ff_cold_caphigh,528.243346,fF,layout
mim_cap_a,sf_hot,461.8245,fF,layout
mim_cap_a,fs_cold,461.8245,fF,layout
mim_cap_b,tt,461.8271,fF,layout
mim_cap_b,ss_hot,528.245946,fF,layout
mim_cap_b,ff_cold,401.342176,fF,layout
mim_cap_b,sf,461.8271,fF,layout
mim_cap_b,fs,461.8271,fF,layout
mim_cap_b,ss_cold,528.245946,fF,layout
mim_cap_b,ff_hot,401.342176,fF,layout
mim_cap_b,ss_hot_caplow,401.342176,fF,layout
mim_cap_b,ff_cold_caphigh,528.245946,fF,layout
mim_cap_b,sf_hot,461.8271,fF,layout
mim_cap_b,fs_cold,461.8271,fF,layout
mim_mismatch,tt,-0.000562982839,%,layout
mim_mismatch,ss_hot,-0.0004921961859,%,layout
mim_mismatch,ff_cold,-0.0006478283563,%,layout
mim_mismatch,sf,-0.000562982839,%,layout
mim_mismatch,fs,-0.000562982839,%,layout
mim_mismatch,ss_cold,-0.0004921961859,%,layout
mim_mismatch,ff_hot,-0.0006478283563,%,layout
mim_mismatch,ss_hot_caplow,-0.0006478283563,%,layout
mim_mismatch,ff_cold_caphigh,-0.0004921961859,%,layout
mim_mismatch,sf_hot,-0.000562982839,%,layout
mim_mismatch,fs_cold,-0.000562982839,%,layout
mim_mismatch_sigma,"tt, sigma of 40 samples",0.04605093431343194,%,layout
```
