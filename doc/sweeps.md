# Model sweeps

This file and the sweep plots in doc/plots are written by `make sweeps` (cesloadbuffer/sweeps.py). The run that wrote them was made on 2026-12-25 23:27 UTC at 8a64db2. Each corner's parameters come from the model bench, which characterises the core's schematic at that corner in each range, and every figure below is the Verilog-A model's.

The normal range keeps all of Cm1 (light_load = 0) and is swept from 0.1 to 1.5 nF. The light range opens Cm1b (light_load = 1), leaves Cm1a, and is swept from 0.1 to 0.3 nF with the model card characterised in that range.

The model is the small-signal equivalent circuit with the first stage's slew limit, so its step response leaves out the output stage's large-signal behaviour, and its settling times read shorter than the transistors'.

## Loop gain and steps

| Corner | Range | Load (nF) | UGB (MHz) | Phase margin (deg) | Gain margin (dB) | Settling (us) | Overshoot (%) | Slew (V/us) | Misses |
|---|---|---|---|---|---|---|---|---|---|
| tt | normal | 0.1 | 1.711 | 80.4 | 26.1 | 0.57 | 0.0 | 1.00 | none |
| tt | normal | 0.2 | 1.712 | 79.0 | 23.6 | 0.56 | 0.0 | 1.00 | none |
| tt | normal | 0.3 | 1.711 | 77.6 | 22.2 | 0.56 | 0.0 | 1.00 | none |
| tt | normal | 0.5 | 1.707 | 74.8 | 20.6 | 0.54 | 0.0 | 1.01 | none |
| tt | normal | 0.7 | 1.699 | 72.0 | 19.6 | 0.53 | 0.0 | 1.01 | none |
| tt | normal | 1 | 1.680 | 68.2 | 18.6 | 0.51 | 0.2 | 1.02 | none |
| tt | normal | 1.3 | 1.656 | 64.6 | 17.9 | 0.49 | 0.7 | 1.02 | none |
| tt | normal | 1.5 | 1.637 | 62.3 | 17.6 | 0.60 | 1.1 | 1.02 | none |
| tt | light | 0.1 | 4.371 | 67.6 | 18.1 | 0.22 | 0.4 | 2.32 | none |
| tt | light | 0.2 | 4.373 | 63.5 | 15.3 | 0.21 | 0.6 | 2.33 | none |
| tt | light | 0.3 | 4.355 | 59.6 | 13.8 | 0.21 | 1.0 | 2.34 | none |
| ss_hot | normal | 0.1 | 1.551 | 80.1 | 26.4 | 0.61 | 0.0 | 0.94 | none |
| ss_hot | normal | 0.2 | 1.551 | 78.6 | 24.1 | 0.60 | 0.0 | 0.94 | none |
| ss_hot | normal | 0.3 | 1.551 | 77.2 | 22.8 | 0.59 | 0.0 | 0.95 | none |
| ss_hot | normal | 0.5 | 1.546 | 74.2 | 21.3 | 0.58 | 0.0 | 0.95 | none |
| ss_hot | normal | 0.7 | 1.538 | 71.4 | 20.2 | 0.56 | 0.0 | 0.96 | none |
| ss_hot | normal | 1 | 1.520 | 67.4 | 19.1 | 0.54 | 0.3 | 0.96 | none |
| ss_hot | normal | 1.3 | 1.496 | 63.7 | 18.4 | 0.52 | 0.9 | 0.96 | none |
| ss_hot | normal | 1.5 | 1.478 | 61.4 | 18.0 | 0.67 | 1.4 | 0.96 | none |
| ss_hot | light | 0.1 | 3.911 | 66.9 | 18.1 | 0.23 | 0.6 | 2.21 | none |
| ss_hot | light | 0.2 | 3.911 | 62.7 | 15.4 | 0.22 | 0.9 | 2.22 | none |
| ss_hot | light | 0.3 | 3.894 | 58.7 | 13.9 | 0.28 | 1.4 | 2.23 | none |
| ss_cold | normal | 0.1 | 1.208 | 82.6 | 27.9 | 0.86 | 0.0 | 0.66 | none |
| ss_cold | normal | 0.2 | 1.209 | 81.5 | 25.4 | 0.85 | 0.0 | 0.66 | none |
| ss_cold | normal | 0.3 | 1.208 | 80.4 | 24.0 | 0.85 | 0.0 | 0.66 | none |
| ss_cold | normal | 0.5 | 1.207 | 78.3 | 22.4 | 0.83 | 0.0 | 0.66 | none |
| ss_cold | normal | 0.7 | 1.203 | 76.1 | 21.4 | 0.82 | 0.0 | 0.66 | none |
| ss_cold | normal | 1 | 1.196 | 73.0 | 20.5 | 0.79 | 0.0 | 0.66 | none |
| ss_cold | normal | 1.3 | 1.185 | 70.1 | 19.8 | 0.77 | 0.0 | 0.67 | none |
| ss_cold | normal | 1.5 | 1.176 | 68.2 | 19.5 | 0.76 | 0.2 | 0.67 | none |
| ss_cold | light | 0.1 | 3.169 | 71.5 | 20.0 | 0.33 | 0.1 | 1.54 | none |
| ss_cold | light | 0.2 | 3.170 | 68.4 | 17.0 | 0.32 | 0.2 | 1.55 | none |
| ss_cold | light | 0.3 | 3.162 | 65.3 | 15.5 | 0.31 | 0.3 | 1.55 | none |
| ff_cold | normal | 0.1 | 2.151 | 79.9 | 25.4 | 0.48 | 0.0 | 1.14 | none |
| ff_cold | normal | 0.2 | 2.152 | 78.4 | 22.8 | 0.47 | 0.0 | 1.14 | none |
| ff_cold | normal | 0.3 | 2.151 | 76.9 | 21.3 | 0.47 | 0.0 | 1.15 | none |
| ff_cold | normal | 0.5 | 2.145 | 74.0 | 19.7 | 0.46 | 0.0 | 1.15 | none |
| ff_cold | normal | 0.7 | 2.134 | 71.1 | 18.7 | 0.45 | 0.0 | 1.15 | none |
| ff_cold | normal | 1 | 2.109 | 67.0 | 17.7 | 0.43 | 0.2 | 1.16 | none |
| ff_cold | normal | 1.3 | 2.075 | 63.3 | 17.1 | 0.42 | 0.8 | 1.16 | none |
| ff_cold | normal | 1.5 | 2.049 | 61.0 | 16.8 | 0.52 | 1.2 | 1.16 | none |
| ff_cold | light | 0.1 | 5.502 | 66.5 | 17.5 | 0.19 | 0.3 | 2.56 | none |
| ff_cold | light | 0.2 | 5.505 | 62.2 | 14.5 | 0.19 | 0.5 | 2.57 | none |
| ff_cold | light | 0.3 | 5.479 | 58.0 | 12.9 | 0.18 | 0.8 | 2.58 | none |

## Input noise

| Corner | 10 kHz (nV/rtHz) | 10 Hz to 100 kHz (uVrms) | Misses |
|---|---|---|---|
| tt | 15.6 | 4.47 | none |
| ss_hot | 15.5 | 4.52 | none |
| ss_cold | 16.9 | 4.82 | none |
| ff_cold | 15.1 | 4.23 | none |

## Parameters

| Corner | Range | gm1 | r1 | cp1 | itail | f_mirror | c_tail | gm2 | r2 | cp2 | g_sink | c_sink | gm3 | gmf2 | r3 | cp3 | cm1 | r_cm1 | gm4 | r4 | cp4 | cm2 | sv_white | sv_flicker | flicker_exponent |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | normal | 0.0008178 | 4.528e+04 | 4.104e-12 | 8.792e-05 | 6.211e+06 | 9.812e-12 | 0.001096 | 6.757e+04 | 1.917e-12 | 5.795e-05 | 3.264e-13 | 0.01142 | 0.01062 | 3700 | 1.192e-12 | 7.426e-11 | 12.75 | 0.0003362 | 1.515e+05 | 4.448e-14 | 2.003e-11 | 8.1e-17 | 4.839e-13 | 0.8683 |
| tt | light | 0.0008178 | 4.506e+04 | 4.294e-12 | 8.792e-05 | 6.211e+06 | 9.812e-12 | 0.001096 | 6.757e+04 | 1.917e-12 | 5.795e-05 | 3.264e-13 | 0.01142 | 0.01062 | 3698 | 9.701e-13 | 2.704e-11 | 0 | 0.0003362 | 1.515e+05 | 4.448e-14 | 2.003e-11 | 7.682e-17 | 4.787e-13 | 0.8655 |
| ss_hot | normal | 0.0008325 | 4.731e+04 | 4.205e-12 | 9.237e-05 | 5.227e+06 | 1e-11 | 0.0009445 | 6.974e+04 | 1.825e-12 | 5.004e-05 | 3.183e-13 | 0.009932 | 0.009245 | 3654 | 1.204e-12 | 8.295e-11 | 23.56 | 0.0002915 | 1.617e+05 | 5.735e-14 | 2.238e-11 | 1.063e-16 | 4.101e-13 | 0.8715 |
| ss_hot | light | 0.0008325 | 4.694e+04 | 4.359e-12 | 9.237e-05 | 5.227e+06 | 1e-11 | 0.0009445 | 6.974e+04 | 1.825e-12 | 5.004e-05 | 3.183e-13 | 0.009932 | 0.009245 | 3652 | 1.018e-12 | 3.023e-11 | 0 | 0.0002915 | 1.617e+05 | 5.735e-14 | 2.238e-11 | 1.001e-16 | 4.044e-13 | 0.8677 |
| ss_cold | normal | 0.0006393 | 5.993e+04 | 4.338e-12 | 6.327e-05 | 5.791e+06 | 9.863e-12 | 0.0009869 | 7.501e+04 | 1.993e-12 | 4.895e-05 | 3.155e-13 | 0.01077 | 0.009901 | 4524 | 1.239e-12 | 8.294e-11 | 14.32 | 0.0003141 | 1.7e+05 | 5.579e-14 | 2.238e-11 | 8.971e-17 | 5.7e-13 | 0.8657 |
| ss_cold | light | 0.0006393 | 5.943e+04 | 4.522e-12 | 6.327e-05 | 5.791e+06 | 9.863e-12 | 0.0009869 | 7.501e+04 | 1.993e-12 | 4.895e-05 | 3.155e-13 | 0.01077 | 0.009901 | 4521 | 1.022e-12 | 3.02e-11 | 0 | 0.0003141 | 1.7e+05 | 5.579e-14 | 2.238e-11 | 8.107e-17 | 5.614e-13 | 0.8617 |
| ff_cold | normal | 0.0009129 | 3.771e+04 | 4.012e-12 | 9.012e-05 | 7.484e+06 | 1.046e-11 | 0.001319 | 5.935e+04 | 2.019e-12 | 6.801e-05 | 3.354e-13 | 0.01395 | 0.01261 | 3365 | 1.134e-12 | 6.598e-11 | 8.127 | 0.0004116 | 1.314e+05 | 3.089e-14 | 1.779e-11 | 5.444e-17 | 4.976e-13 | 0.8657 |
| ff_cold | light | 0.0009129 | 3.764e+04 | 4.214e-12 | 9.012e-05 | 7.484e+06 | 1.046e-11 | 0.001319 | 5.935e+04 | 2.019e-12 | 6.801e-05 | 3.354e-13 | 0.01395 | 0.01261 | 3364 | 9.009e-13 | 2.401e-11 | 0 | 0.0004116 | 1.314e+05 | 3.089e-14 | 1.779e-11 | 5.316e-17 | 4.945e-13 | 0.8641 |

## Failed runs

None.
