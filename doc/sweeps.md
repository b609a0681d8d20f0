# Model sweeps

This file and the sweep plots in doc/plots are written by `make sweeps` (cesloadbuffer/sweeps.py). The run that wrote them was made on 2026-12-24 10:24 UTC at 7811d26. Each corner's parameters come from the model bench, which characterises the extracted core at that corner, and every figure below is the Verilog-A model's.

The model is the small-signal equivalent circuit with the first stage's slew limit, so its step response leaves out the output stage's large-signal behaviour, and its settling times read shorter than the transistors'.

## Loop gain and steps

| Corner | Load (nF) | UGB (MHz) | Phase margin (deg) | Gain margin (dB) | Settling (us) | Overshoot (%) | Slew (V/us) | Misses |
|---|---|---|---|---|---|---|---|---|
| tt | 0.1 | 1.625 | 80.3 | 26.6 | 0.56 | 0.0 | 1.04 | none |
| tt | 0.2 | 1.626 | 78.9 | 25.3 | 0.55 | 0.0 | 1.04 | none |
| tt | 0.3 | 1.626 | 77.6 | 24.3 | 0.54 | 0.0 | 1.04 | none |
| tt | 0.5 | 1.623 | 74.9 | 22.5 | 0.53 | 0.0 | 1.05 | none |
| tt | 0.7 | 1.617 | 72.2 | 21.1 | 0.51 | 0.0 | 1.06 | none |
| tt | 1 | 1.601 | 68.4 | 19.6 | 0.49 | 0.2 | 1.06 | none |
| tt | 1.3 | 1.580 | 64.9 | 18.5 | 0.48 | 0.7 | 1.07 | none |
| tt | 1.5 | 1.563 | 62.7 | 18.0 | 0.59 | 1.2 | 1.07 | none |
| ss_hot | 0.1 | 1.472 | 79.7 | 25.9 | 0.60 | 0.0 | 0.97 | none |
| ss_hot | 0.2 | 1.473 | 78.2 | 24.7 | 0.59 | 0.0 | 0.97 | none |
| ss_hot | 0.3 | 1.473 | 76.8 | 23.7 | 0.58 | 0.0 | 0.97 | none |
| ss_hot | 0.5 | 1.470 | 73.9 | 22.0 | 0.57 | 0.0 | 0.98 | none |
| ss_hot | 0.7 | 1.463 | 71.1 | 20.6 | 0.55 | 0.0 | 0.99 | none |
| ss_hot | 1 | 1.448 | 67.2 | 19.1 | 0.53 | 0.3 | 0.99 | none |
| ss_hot | 1.3 | 1.427 | 63.5 | 18.1 | 0.62 | 1.0 | 1.00 | none |
| ss_hot | 1.5 | 1.410 | 61.2 | 17.5 | 0.67 | 1.6 | 1.00 | none |
| ss_cold | 0.1 | 1.151 | 82.3 | 28.4 | 0.84 | 0.0 | 0.68 | none |
| ss_cold | 0.2 | 1.152 | 81.2 | 27.2 | 0.84 | 0.0 | 0.68 | none |
| ss_cold | 0.3 | 1.152 | 80.1 | 26.2 | 0.83 | 0.0 | 0.68 | none |
| ss_cold | 0.5 | 1.151 | 78.0 | 24.4 | 0.82 | 0.0 | 0.69 | none |
| ss_cold | 0.7 | 1.148 | 75.9 | 23.1 | 0.80 | 0.0 | 0.69 | none |
| ss_cold | 1 | 1.142 | 72.9 | 21.6 | 0.77 | 0.0 | 0.69 | none |
| ss_cold | 1.3 | 1.132 | 69.9 | 20.6 | 0.75 | 0.1 | 0.70 | none |
| ss_cold | 1.5 | 1.124 | 68.1 | 20.0 | 0.74 | 0.2 | 0.70 | none |
| ff_cold | 0.1 | 2.029 | 80.1 | 26.8 | 0.46 | 0.0 | 1.22 | none |
| ff_cold | 0.2 | 2.030 | 78.6 | 25.4 | 0.46 | 0.0 | 1.22 | none |
| ff_cold | 0.3 | 2.030 | 77.2 | 24.2 | 0.45 | 0.0 | 1.23 | none |
| ff_cold | 0.5 | 2.025 | 74.5 | 22.4 | 0.44 | 0.0 | 1.23 | none |
| ff_cold | 0.7 | 2.017 | 71.7 | 21.0 | 0.43 | 0.0 | 1.24 | none |
| ff_cold | 1 | 1.996 | 67.9 | 19.4 | 0.41 | 0.2 | 1.24 | none |
| ff_cold | 1.3 | 1.968 | 64.3 | 18.4 | 0.40 | 0.8 | 1.25 | none |
| ff_cold | 1.5 | 1.946 | 62.0 | 17.8 | 0.50 | 1.2 | 1.25 | none |

## Input noise

| Corner | 10 kHz (nV/rtHz) | 10 Hz to 100 kHz (uVrms) | Misses |
|---|---|---|---|
| tt | 15.9 | 4.96 | none |
| ss_hot | 15.9 | 4.97 | none |
| ss_cold | 17.2 | 5.36 | none |
| ff_cold | 15.4 | 4.78 | none |

## Parameters

| Corner | gm1 | r1 | cp1 | itail | f_mirror | gm2 | r2 | cp2 | gm3 | gmf2 | r3 | cp3 | cm1 | gm4 | r4 | cp4 | cm2 | sv_white | sv_flicker |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.000814 | 3.376e+04 | 5.587e-12 | 8.806e-05 | 6.209e+06 | 0.001096 | 6.755e+04 | 2.832e-12 | 0.01142 | 0.01063 | 3698 | 1.3e-12 | 7.738e-11 | 0.0003363 | 1.299e+05 | 2.089e-13 | 2.09e-11 | 1.62e-16 | 9.006e-13 |
| ss_hot | 0.0008226 | 3.857e+04 | 5.719e-12 | 9.179e-05 | 5.34e+06 | 0.0009329 | 7.085e+04 | 2.699e-12 | 0.009763 | 0.00912 | 3730 | 1.351e-12 | 8.605e-11 | 0.0002864 | 1.381e+05 | 2.116e-13 | 2.324e-11 | 1.791e-16 | 7.298e-13 |
| ss_cold | 0.000635 | 4.86e+04 | 5.883e-12 | 6.338e-05 | 5.647e+06 | 0.0009759 | 7.596e+04 | 2.863e-12 | 0.0106 | 0.00977 | 4596 | 1.328e-12 | 8.605e-11 | 0.0003091 | 1.428e+05 | 2.122e-13 | 2.324e-11 | 1.894e-16 | 1.053e-12 |
| ff_cold | 0.0009094 | 2.56e+04 | 5.438e-12 | 9.106e-05 | 7.405e+06 | 0.00134 | 5.833e+04 | 2.973e-12 | 0.01424 | 0.01284 | 3291 | 1.223e-12 | 6.912e-11 | 0.0004205 | 1.143e+05 | 2.036e-13 | 1.866e-11 | 1.374e-16 | 9.825e-13 |

## Failed runs

None.
