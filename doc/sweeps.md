# Model sweeps

This file and the sweep plots in doc/plots are written by `make sweeps` (cesloadbuffer/sweeps.py). The run that wrote them was made on 2026-12-25 06:13 UTC at 56f80e2. Each corner's parameters come from the model bench, which characterises the core's schematic at that corner in each range, and every figure below is the Verilog-A model's.

The normal range keeps all of Cm1 (light_load = 0) and is swept from 0.1 to 1.5 nF. The light range opens Cm1b (light_load = 1), leaves Cm1a, and is swept from 0.1 to 0.3 nF with the model card characterised in that range.

The model is the small-signal equivalent circuit with the first stage's slew limit, so its step response leaves out the output stage's large-signal behaviour, and its settling times read shorter than the transistors'.

## Loop gain and steps

| Corner | Range | Load (nF) | UGB (MHz) | Phase margin (deg) | Gain margin (dB) | Settling (us) | Overshoot (%) | Slew (V/us) | Misses |
|---|---|---|---|---|---|---|---|---|---|
| tt | normal | 0.1 | 1.703 | 80.7 | 26.4 | 0.57 | 0.0 | 1.01 | none |
| tt | normal | 0.2 | 1.703 | 79.3 | 23.9 | 0.56 | 0.0 | 1.01 | none |
| tt | normal | 0.3 | 1.702 | 77.9 | 22.6 | 0.56 | 0.0 | 1.01 | none |
| tt | normal | 0.5 | 1.698 | 75.1 | 21.0 | 0.54 | 0.0 | 1.01 | none |
| tt | normal | 0.7 | 1.689 | 72.4 | 20.0 | 0.53 | 0.0 | 1.02 | none |
| tt | normal | 1 | 1.670 | 68.6 | 19.0 | 0.51 | 0.1 | 1.02 | none |
| tt | normal | 1.3 | 1.645 | 65.0 | 18.3 | 0.49 | 0.6 | 1.03 | none |
| tt | normal | 1.5 | 1.626 | 62.8 | 17.9 | 0.59 | 1.1 | 1.03 | none |
| tt | light | 0.1 | 4.356 | 68.1 | 18.3 | 0.21 | 0.4 | 2.36 | none |
| tt | light | 0.2 | 4.355 | 64.1 | 15.5 | 0.21 | 0.6 | 2.37 | none |
| tt | light | 0.3 | 4.335 | 60.2 | 14.0 | 0.20 | 1.0 | 2.38 | none |
| ss_hot | normal | 0.1 | 1.534 | 80.5 | 26.7 | 0.61 | 0.0 | 0.94 | none |
| ss_hot | normal | 0.2 | 1.534 | 79.0 | 24.5 | 0.60 | 0.0 | 0.94 | none |
| ss_hot | normal | 0.3 | 1.533 | 77.5 | 23.2 | 0.60 | 0.0 | 0.94 | none |
| ss_hot | normal | 0.5 | 1.528 | 74.6 | 21.7 | 0.58 | 0.0 | 0.95 | none |
| ss_hot | normal | 0.7 | 1.520 | 71.8 | 20.6 | 0.56 | 0.0 | 0.95 | none |
| ss_hot | normal | 1 | 1.502 | 67.9 | 19.5 | 0.54 | 0.2 | 0.96 | none |
| ss_hot | normal | 1.3 | 1.478 | 64.2 | 18.7 | 0.53 | 0.8 | 0.96 | none |
| ss_hot | normal | 1.5 | 1.459 | 61.9 | 18.3 | 0.67 | 1.4 | 0.96 | none |
| ss_hot | light | 0.1 | 3.873 | 67.3 | 18.3 | 0.22 | 0.6 | 2.23 | none |
| ss_hot | light | 0.2 | 3.871 | 63.2 | 15.6 | 0.22 | 0.9 | 2.24 | none |
| ss_hot | light | 0.3 | 3.853 | 59.2 | 14.2 | 0.28 | 1.4 | 2.25 | none |
| ss_cold | normal | 0.1 | 1.203 | 82.9 | 28.4 | 0.86 | 0.0 | 0.66 | none |
| ss_cold | normal | 0.2 | 1.203 | 81.8 | 25.9 | 0.85 | 0.0 | 0.66 | none |
| ss_cold | normal | 0.3 | 1.203 | 80.7 | 24.5 | 0.85 | 0.0 | 0.66 | none |
| ss_cold | normal | 0.5 | 1.201 | 78.6 | 22.9 | 0.83 | 0.0 | 0.67 | none |
| ss_cold | normal | 0.7 | 1.197 | 76.5 | 21.9 | 0.82 | 0.0 | 0.67 | none |
| ss_cold | normal | 1 | 1.189 | 73.4 | 20.9 | 0.79 | 0.0 | 0.67 | none |
| ss_cold | normal | 1.3 | 1.178 | 70.5 | 20.3 | 0.77 | 0.0 | 0.67 | none |
| ss_cold | normal | 1.5 | 1.170 | 68.6 | 20.0 | 0.76 | 0.1 | 0.67 | none |
| ss_cold | light | 0.1 | 3.155 | 71.9 | 20.2 | 0.32 | 0.1 | 1.58 | none |
| ss_cold | light | 0.2 | 3.155 | 68.7 | 17.3 | 0.32 | 0.2 | 1.58 | none |
| ss_cold | light | 0.3 | 3.147 | 65.7 | 15.7 | 0.31 | 0.3 | 1.58 | none |
| ff_cold | normal | 0.1 | 2.139 | 80.3 | 25.7 | 0.48 | 0.0 | 1.16 | none |
| ff_cold | normal | 0.2 | 2.139 | 78.8 | 23.1 | 0.47 | 0.0 | 1.17 | none |
| ff_cold | normal | 0.3 | 2.137 | 77.3 | 21.7 | 0.47 | 0.0 | 1.17 | none |
| ff_cold | normal | 0.5 | 2.130 | 74.4 | 20.1 | 0.46 | 0.0 | 1.17 | none |
| ff_cold | normal | 0.7 | 2.118 | 71.6 | 19.1 | 0.44 | 0.0 | 1.17 | none |
| ff_cold | normal | 1 | 2.091 | 67.7 | 18.2 | 0.43 | 0.2 | 1.18 | none |
| ff_cold | normal | 1.3 | 2.057 | 64.0 | 17.5 | 0.42 | 0.7 | 1.18 | none |
| ff_cold | normal | 1.5 | 2.031 | 61.8 | 17.2 | 0.51 | 1.1 | 1.18 | none |
| ff_cold | light | 0.1 | 5.477 | 67.3 | 17.8 | 0.18 | 0.3 | 2.66 | none |
| ff_cold | light | 0.2 | 5.475 | 63.1 | 14.8 | 0.18 | 0.5 | 2.67 | none |
| ff_cold | light | 0.3 | 5.446 | 59.0 | 13.3 | 0.18 | 0.8 | 2.68 | none |

## Input noise

| Corner | 10 kHz (nV/rtHz) | 10 Hz to 100 kHz (uVrms) | Misses |
|---|---|---|---|
| tt | 16.5 | 4.68 | none |
| ss_hot | 16.2 | 4.69 | none |
| ss_cold | 17.4 | 4.93 | none |
| ff_cold | 16.4 | 4.56 | none |

## Parameters

| Corner | Range | gm1 | r1 | cp1 | itail | f_mirror | c_tail | gm2 | r2 | cp2 | g_sink | c_sink | gm3 | gmf2 | r3 | cp3 | cm1 | r_cm1 | gm4 | r4 | cp4 | cm2 | sv_white | sv_flicker | flicker_exponent |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | normal | 0.0008138 | 3.376e+04 | 4.037e-12 | 8.806e-05 | 6.37e+06 | 9.036e-12 | 0.001096 | 6.755e+04 | 1.919e-12 | 4.777e-05 | 3.252e-13 | 0.01142 | 0.01063 | 3698 | 1.198e-12 | 7.426e-11 | 14.59 | 0.0003363 | 1.515e+05 | 4.448e-14 | 2.003e-11 | 8.223e-17 | 5.458e-13 | 0.8656 |
| tt | light | 0.0008138 | 3.364e+04 | 4.228e-12 | 8.806e-05 | 6.37e+06 | 9.036e-12 | 0.001096 | 6.755e+04 | 1.919e-12 | 4.777e-05 | 3.252e-13 | 0.01142 | 0.01063 | 3696 | 9.723e-13 | 2.704e-11 | 0 | 0.0003363 | 1.515e+05 | 4.448e-14 | 2.003e-11 | 7.818e-17 | 5.4e-13 | 0.8628 |
| ss_hot | normal | 0.0008226 | 3.857e+04 | 4.154e-12 | 9.182e-05 | 5.312e+06 | 9.335e-12 | 0.0009405 | 7.013e+04 | 1.825e-12 | 4.087e-05 | 3.171e-13 | 0.009878 | 0.009205 | 3678 | 1.211e-12 | 8.294e-11 | 26.15 | 0.0002899 | 1.626e+05 | 5.735e-14 | 2.238e-11 | 1.09e-16 | 4.569e-13 | 0.8697 |
| ss_hot | light | 0.0008226 | 3.833e+04 | 4.31e-12 | 9.182e-05 | 5.312e+06 | 9.335e-12 | 0.0009405 | 7.013e+04 | 1.825e-12 | 4.087e-05 | 3.171e-13 | 0.009878 | 0.009205 | 3676 | 1.02e-12 | 3.023e-11 | 0 | 0.0002899 | 1.626e+05 | 5.735e-14 | 2.238e-11 | 1.026e-16 | 4.506e-13 | 0.866 |
| ss_cold | normal | 0.0006365 | 4.85e+04 | 4.302e-12 | 6.353e-05 | 5.892e+06 | 9.142e-12 | 0.0009888 | 7.486e+04 | 1.994e-12 | 4.057e-05 | 3.143e-13 | 0.01079 | 0.009921 | 4514 | 1.246e-12 | 8.294e-11 | 18.96 | 0.0003148 | 1.696e+05 | 5.579e-14 | 2.238e-11 | 9.061e-17 | 6.043e-13 | 0.8641 |
| ss_cold | light | 0.0006365 | 4.818e+04 | 4.488e-12 | 6.353e-05 | 5.892e+06 | 9.142e-12 | 0.0009888 | 7.486e+04 | 1.994e-12 | 4.057e-05 | 3.143e-13 | 0.01079 | 0.00992 | 4511 | 1.026e-12 | 3.02e-11 | 0 | 0.0003148 | 1.696e+05 | 5.579e-14 | 2.238e-11 | 8.197e-17 | 5.951e-13 | 0.8601 |
| ff_cold | normal | 0.0009073 | 2.565e+04 | 3.922e-12 | 9.085e-05 | 7.779e+06 | 9.314e-12 | 0.001324 | 5.907e+04 | 2.022e-12 | 5.661e-05 | 3.341e-13 | 0.01402 | 0.01267 | 3346 | 1.14e-12 | 6.598e-11 | 8.575 | 0.0004137 | 1.308e+05 | 3.089e-14 | 1.779e-11 | 5.548e-17 | 5.894e-13 | 0.8614 |
| ff_cold | light | 0.0009073 | 2.562e+04 | 4.125e-12 | 9.085e-05 | 7.779e+06 | 9.314e-12 | 0.001324 | 5.907e+04 | 2.022e-12 | 5.661e-05 | 3.341e-13 | 0.01402 | 0.01267 | 3346 | 9.029e-13 | 2.401e-11 | 0 | 0.0004137 | 1.308e+05 | 3.089e-14 | 1.779e-11 | 5.485e-17 | 5.858e-13 | 0.86 |

## Failed runs

None.
