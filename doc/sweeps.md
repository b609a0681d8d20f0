# Model sweeps

This file and the sweep plots in doc/plots are written by `make sweeps` (cesloadbuffer/sweeps.py). The run that wrote them was made on 2026-12-26 00:31 UTC at e09b8a4-dirty. Each corner's parameters come from the model bench, which characterises the core's schematic at that corner in each range, and every figure below is the Verilog-A model's.

The normal range keeps all of Cm1 (light_load = 0) and is swept from 0.1 to 1.5 nF. The light range opens Cm1b (light_load = 1), leaves Cm1a, and is swept from 0.1 to 0.3 nF with the model card characterised in that range.

The model is the small-signal equivalent circuit with the first stage's slew limit, so its step response leaves out the output stage's large-signal behaviour, and its settling times read shorter than the transistors'.

## Loop gain and steps

| Corner | Range | Load (nF) | UGB (MHz) | Phase margin (deg) | Gain margin (dB) | Settling (us) | Overshoot (%) | Slew (V/us) | Misses |
|---|---|---|---|---|---|---|---|---|---|
| tt | normal | 0.1 | 1.708 | 80.5 | 26.1 | 0.57 | 0.0 | 1.00 | none |
| tt | normal | 0.2 | 1.709 | 79.0 | 23.6 | 0.56 | 0.0 | 1.00 | none |
| tt | normal | 0.3 | 1.708 | 77.6 | 22.3 | 0.56 | 0.0 | 1.01 | none |
| tt | normal | 0.5 | 1.704 | 74.8 | 20.7 | 0.54 | 0.0 | 1.01 | none |
| tt | normal | 0.7 | 1.696 | 72.1 | 19.7 | 0.53 | 0.0 | 1.01 | none |
| tt | normal | 1 | 1.677 | 68.3 | 18.7 | 0.51 | 0.2 | 1.02 | none |
| tt | normal | 1.3 | 1.653 | 64.7 | 18.0 | 0.49 | 0.7 | 1.02 | none |
| tt | normal | 1.5 | 1.634 | 62.4 | 17.7 | 0.60 | 1.1 | 1.02 | none |
| tt | light | 0.1 | 4.365 | 67.7 | 18.2 | 0.21 | 0.4 | 2.33 | none |
| tt | light | 0.2 | 4.366 | 63.7 | 15.3 | 0.21 | 0.6 | 2.34 | none |
| tt | light | 0.3 | 4.348 | 59.8 | 13.8 | 0.21 | 1.0 | 2.35 | none |
| ss_hot | normal | 0.1 | 1.549 | 80.2 | 26.4 | 0.61 | 0.0 | 0.94 | none |
| ss_hot | normal | 0.2 | 1.549 | 78.7 | 24.2 | 0.60 | 0.0 | 0.94 | none |
| ss_hot | normal | 0.3 | 1.549 | 77.2 | 22.9 | 0.59 | 0.0 | 0.95 | none |
| ss_hot | normal | 0.5 | 1.544 | 74.3 | 21.3 | 0.58 | 0.0 | 0.95 | none |
| ss_hot | normal | 0.7 | 1.536 | 71.5 | 20.3 | 0.56 | 0.0 | 0.96 | none |
| ss_hot | normal | 1 | 1.518 | 67.5 | 19.2 | 0.54 | 0.3 | 0.96 | none |
| ss_hot | normal | 1.3 | 1.494 | 63.8 | 18.4 | 0.52 | 0.9 | 0.96 | none |
| ss_hot | normal | 1.5 | 1.475 | 61.5 | 18.0 | 0.67 | 1.4 | 0.97 | none |
| ss_hot | light | 0.1 | 3.907 | 67.0 | 18.1 | 0.22 | 0.6 | 2.22 | none |
| ss_hot | light | 0.2 | 3.907 | 62.8 | 15.4 | 0.22 | 0.9 | 2.23 | none |
| ss_hot | light | 0.3 | 3.889 | 58.8 | 14.0 | 0.28 | 1.4 | 2.24 | none |
| ss_cold | normal | 0.1 | 1.206 | 82.6 | 28.0 | 0.86 | 0.0 | 0.66 | none |
| ss_cold | normal | 0.2 | 1.206 | 81.6 | 25.4 | 0.85 | 0.0 | 0.66 | none |
| ss_cold | normal | 0.3 | 1.206 | 80.5 | 24.0 | 0.85 | 0.0 | 0.66 | none |
| ss_cold | normal | 0.5 | 1.204 | 78.3 | 22.4 | 0.83 | 0.0 | 0.66 | none |
| ss_cold | normal | 0.7 | 1.201 | 76.2 | 21.5 | 0.82 | 0.0 | 0.66 | none |
| ss_cold | normal | 1 | 1.193 | 73.1 | 20.5 | 0.79 | 0.0 | 0.67 | none |
| ss_cold | normal | 1.3 | 1.182 | 70.1 | 19.9 | 0.77 | 0.0 | 0.67 | none |
| ss_cold | normal | 1.5 | 1.173 | 68.3 | 19.6 | 0.76 | 0.2 | 0.67 | none |
| ss_cold | light | 0.1 | 3.163 | 71.6 | 20.0 | 0.32 | 0.1 | 1.55 | none |
| ss_cold | light | 0.2 | 3.163 | 68.5 | 17.1 | 0.32 | 0.2 | 1.56 | none |
| ss_cold | light | 0.3 | 3.155 | 65.4 | 15.5 | 0.31 | 0.3 | 1.56 | none |
| ff_cold | normal | 0.1 | 2.144 | 80.0 | 25.5 | 0.48 | 0.0 | 1.15 | none |
| ff_cold | normal | 0.2 | 2.145 | 78.5 | 22.8 | 0.47 | 0.0 | 1.15 | none |
| ff_cold | normal | 0.3 | 2.144 | 77.0 | 21.4 | 0.47 | 0.0 | 1.15 | none |
| ff_cold | normal | 0.5 | 2.138 | 74.1 | 19.8 | 0.46 | 0.0 | 1.15 | none |
| ff_cold | normal | 0.7 | 2.127 | 71.2 | 18.8 | 0.45 | 0.0 | 1.16 | none |
| ff_cold | normal | 1 | 2.101 | 67.2 | 17.8 | 0.43 | 0.2 | 1.16 | none |
| ff_cold | normal | 1.3 | 2.067 | 63.5 | 17.2 | 0.42 | 0.8 | 1.16 | none |
| ff_cold | normal | 1.5 | 2.042 | 61.2 | 16.9 | 0.52 | 1.2 | 1.16 | none |
| ff_cold | light | 0.1 | 5.486 | 66.8 | 17.6 | 0.19 | 0.3 | 2.59 | none |
| ff_cold | light | 0.2 | 5.488 | 62.4 | 14.5 | 0.19 | 0.5 | 2.59 | none |
| ff_cold | light | 0.3 | 5.462 | 58.3 | 13.0 | 0.18 | 0.8 | 2.60 | none |

## Input noise

| Corner | 10 kHz (nV/rtHz) | 10 Hz to 100 kHz (uVrms) | Misses |
|---|---|---|---|
| tt | 15.8 | 4.51 | none |
| ss_hot | 15.7 | 4.56 | none |
| ss_cold | 17.1 | 4.85 | none |
| ff_cold | 15.3 | 4.29 | none |

## Parameters

| Corner | Range | gm1 | r1 | cp1 | itail | f_mirror | c_tail | gm2 | r2 | cp2 | g_sink | c_sink | gm3 | gmf2 | r3 | cp3 | cm1 | r_cm1 | gm4 | r4 | cp4 | cm2 | sv_white | sv_flicker | flicker_exponent |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | normal | 0.0008165 | 4.218e+04 | 4.09e-12 | 8.795e-05 | 6.249e+06 | 9.589e-12 | 0.001096 | 6.757e+04 | 1.917e-12 | 5.795e-05 | 3.264e-13 | 0.01142 | 0.01062 | 3699 | 1.192e-12 | 7.426e-11 | 12.75 | 0.0003362 | 1.515e+05 | 4.448e-14 | 2.003e-11 | 8.133e-17 | 4.96e-13 | 0.8677 |
| tt | light | 0.0008165 | 4.199e+04 | 4.279e-12 | 8.795e-05 | 6.249e+06 | 9.589e-12 | 0.001096 | 6.757e+04 | 1.917e-12 | 5.795e-05 | 3.264e-13 | 0.01142 | 0.01062 | 3698 | 9.701e-13 | 2.704e-11 | 0 | 0.0003362 | 1.515e+05 | 4.448e-14 | 2.003e-11 | 7.717e-17 | 4.907e-13 | 0.8649 |
| ss_hot | normal | 0.0008313 | 4.487e+04 | 4.193e-12 | 9.239e-05 | 5.254e+06 | 9.811e-12 | 0.0009445 | 6.974e+04 | 1.825e-12 | 5.004e-05 | 3.183e-13 | 0.009932 | 0.009245 | 3654 | 1.204e-12 | 8.295e-11 | 23.56 | 0.0002915 | 1.617e+05 | 5.735e-14 | 2.238e-11 | 1.067e-16 | 4.201e-13 | 0.8711 |
| ss_hot | light | 0.0008313 | 4.454e+04 | 4.347e-12 | 9.239e-05 | 5.254e+06 | 9.811e-12 | 0.0009445 | 6.974e+04 | 1.825e-12 | 5.004e-05 | 3.183e-13 | 0.009932 | 0.009245 | 3652 | 1.018e-12 | 3.023e-11 | 0 | 0.0002915 | 1.617e+05 | 5.735e-14 | 2.238e-11 | 1.005e-16 | 4.143e-13 | 0.8673 |
| ss_cold | normal | 0.000638 | 5.68e+04 | 4.329e-12 | 6.33e-05 | 5.815e+06 | 9.639e-12 | 0.0009869 | 7.501e+04 | 1.993e-12 | 4.895e-05 | 3.155e-13 | 0.01077 | 0.009901 | 4524 | 1.239e-12 | 8.294e-11 | 14.32 | 0.0003141 | 1.7e+05 | 5.579e-14 | 2.238e-11 | 9.005e-17 | 5.782e-13 | 0.8654 |
| ss_cold | light | 0.000638 | 5.635e+04 | 4.513e-12 | 6.33e-05 | 5.815e+06 | 9.639e-12 | 0.0009869 | 7.501e+04 | 1.993e-12 | 4.895e-05 | 3.155e-13 | 0.01077 | 0.009901 | 4521 | 1.022e-12 | 3.02e-11 | 0 | 0.0003141 | 1.7e+05 | 5.579e-14 | 2.238e-11 | 8.14e-17 | 5.694e-13 | 0.8614 |
| ff_cold | normal | 0.0009099 | 3.449e+04 | 3.994e-12 | 9.016e-05 | 7.545e+06 | 1.014e-11 | 0.001319 | 5.935e+04 | 2.019e-12 | 6.801e-05 | 3.354e-13 | 0.01395 | 0.01261 | 3365 | 1.134e-12 | 6.598e-11 | 8.127 | 0.0004116 | 1.314e+05 | 3.089e-14 | 1.779e-11 | 5.476e-17 | 5.133e-13 | 0.8647 |
| ff_cold | light | 0.0009099 | 3.443e+04 | 4.195e-12 | 9.016e-05 | 7.545e+06 | 1.014e-11 | 0.001319 | 5.935e+04 | 2.019e-12 | 6.801e-05 | 3.354e-13 | 0.01395 | 0.01261 | 3364 | 9.012e-13 | 2.401e-11 | 0 | 0.0004116 | 1.314e+05 | 3.089e-14 | 1.779e-11 | 5.361e-17 | 5.101e-13 | 0.8631 |

## Failed runs

None.
