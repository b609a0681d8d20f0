# cesloadbuffer datasheet

cesloadbuffer is a low-noise unity-gain reference buffer for SKY130 at 1.8 V. It copies a reference voltage of 0.2 to 0.6 V onto the reference node of a linear regulator, a 1 nF decoupling capacitor with 25 kOhm in parallel, with a unity-gain bandwidth of at least 1 MHz and at least 45 degrees of phase margin. The amplifier has three gain stages and is compensated by damping-factor control (DFCFC), after "Three-Stage Large Capacitive Load Amplifier with Damping-Factor-Control Frequency Compensation", Section III. A serial test-mode controller selects normal operation, power-down for an IDDQ screen, or the master bias current on a tester pin.

The IP consists of three drawn analog blocks, the core (393.0 x 205.5 um, layout/core.py), the bias block (267.6 x 86.5 um, layout/bias.py) and the test-mode block (26.3 x 27.2 um, layout/testmode.py), and the controller tm_ctrl as synthesised logic on sky130_fd_sc_hd. The blocks are not yet assembled into one macro. There is no trim.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | the core's only ground, also its substrate tap |
| inp | input | reference input, 0.2 to 0.6 V |
| inn | input | sense input, tied to out at the load capacitor |
| out | output | buffered reference into 0.7 to 1.3 nF with 25 kOhm, or 0.1 to 0.3 nF with light_load high |
| light_load | input | load range, low for 0.7 to 1.3 nF and high for 0.1 to 0.3 nF, driven or tied (no pull-down) |
| tm_clk | input | test-mode clock, data taken on its rising edge |
| tm_din | input | test-mode serial data, MSB first |
| tm_latch | input | loads the mode when high at the edge that takes the last bit |
| rst_n | input | asynchronous reset to normal mode, active low |
| ibias_tp | output | master bias current in bias mode, open in the other modes |

## Normal operation

Connect the reference to inp and the regulator's reference node to out, and tie inn to out at the load capacitor. The buffer then holds out at inp to within the offset. Hold rst_n low while vdd rises, and release it once vdd is within its range. The controller then sits in normal mode and needs no clock, so tm_clk, tm_din and tm_latch can rest low.

The master bias starts by itself once the supply crosses 90% of its final value, within the start-up time given below, for supply ramps of 1 us and 1 ms. The output follows the input within the settling time of a 0.4 V step.

While the amplifier is held (power-up, IDDQ mode, and a brown-out below the re-engage supply), out is driven to vss by a 600/0.35 um NMOS, and the amplifier waits at its operating point. When the bias block's ready detector releases it, out rises to inp at the slew rate without overshoot and without falling back, so a regulator that copies the reference sees one monotonic rise. Power-up, brown-out and droop below gives the supplies at which this happens.

## Test modes

A frame is eight bits, sent MSB first on tm_din and taken on the rising edges of tm_clk: the key 101100 followed by a two-bit code. tm_latch must be high at the rising edge that takes the eighth bit, and the mode changes at that edge. A frame whose key is wrong loads normal mode. rst_n low returns the controller to normal mode at any time.

| Code | Mode | What changes |
|---|---|---|
| 00 | normal | the buffer runs, ibias_tp is open |
| 01 | IDDQ | every branch is off (pd high), out is held at vss, and the supply current falls to leakage |
| 10 | bias | the buffer runs, and a 1:1 copy of the master current (about 5 uA) leaves ibias_tp |
| 11 | normal | as 00 |

The production test program drives each pin through 1 kOhm with 1 ns edges at one bit a microsecond, with the clock's rising edge in the middle of each bit. The controller's timing is closed at a 100 ns clock period in its stock flow. In bias mode, hold ibias_tp at 0.9 V or below. The transmission gate conducts through its NMOS there, and near 1 V both of its devices are weak (a 52 mV drop at tt).

## Electrical characteristics

Every figure below is simulated in ngspice 45 on the sky130A models at the four characterised corners: tt (1.8 V, 27 C), ss_hot (1.62 V, 125 C, resistors and capacitors high), ss_cold (1.62 V, -40 C, high) and ff_cold (1.98 V, -40 C, low). The load is 1 nF with 25 kOhm and the input is at 0.2 and 0.6 V, unless the parameter names other conditions. Min and max are taken over every corner and condition, and the typical column gives the tt values.

The source column says what was simulated:
- "extracted" means the whole IP with the capacitance-only extractions by Magic of the core, the bias block and the test-mode block, and the controller as its gate netlist or its RTL under co-simulation. signoff's own table marks a row "met on the schematic" where its bench simulates the controller's gate netlist, because it reads the standard cells as schematics.
- "schematic" means the hand-written netlists of every block, with junction areas.
- "model" means the Verilog-A model with the parameters that the same run characterised on the extracted core.
- "routed controller" means tm_ctrl after the stock OpenROAD flow, timed at the slow and fast Liberty corners.

<!-- characteristics begin -->
The table below is written by `make datasheet` (cesloadbuffer/datasheet.py) from the sign-off values of the .ci/run of 2026-12-26 at 956abc2 on a clean clone with an empty HOME (3487 s, exit 0). The supply current's minimum and maximum also cover every crossing of the crossings run at commit e09b8a4 with local changes on 2026-12-26 (doc/crossings.md).

| Parameter | Min | Typ (tt) | Max | Unit | Limit | Source |
|---|---|---|---|---|---|---|
| unity-gain bandwidth, 1 nF | 1.08 | 1.55 to 1.57 | 1.96 | MHz | at least 1 | extracted |
| unity-gain bandwidth, light load, 0.1 and 0.3 nF | 2.85 | 4.02 to 4.08 | 5.08 | MHz | at least 1 | extracted |
| unity-gain bandwidth, light load, 0.1 nF (design target) | 2.85 | 4.02 to 4.08 | 5.08 | MHz | at least 2.6 | extracted |
| phase margin, 0.7 to 1.3 nF | 64.6 | 65.4 to 72.9 | 77.3 | deg | at least 45 | extracted |
| phase margin, 0.3 and 0.5 nF | 74.6 | 75.3 to 78.1 | 81.2 | deg | at least 45 | extracted |
| phase margin, light load, 0.1 and 0.3 nF | 57.7 | 58.7 to 67.2 | 71.4 | deg | at least 45 | extracted |
| phase margin of the drawn core alone, 1.3 nF | 64.6 | 65.4 to 65.9 | 71.2 | deg | at least 45 | extracted, core.toml |
| gain margin, 0.7 to 1.3 nF | 16.1 | 16.7 to 18.8 | 22.2 | dB | at least 10 | extracted |
| gain margin, light load, 0.1 and 0.3 nF | 11.9 | 12.5 to 16.5 | 18.3 | dB | at least 10 | extracted |
| settling to 1% of a 0.4 V step | 0.462 | 0.536 | 0.859 | us | at most 5 | extracted |
| settling to 1% of a 0.4 V step, light load, 0.1 nF | 0.197 | 0.230 | 0.356 | us | at most 5 | extracted |
| overshoot of either step, 0.7 to 1.3 nF (design target) | 0.165 | 0.185 to 6.87 | 7.53 | % | at most 10 | extracted |
| input noise at 10 kHz, input at 0.4 V | 15.3 | 15.8 | 17.1 | nV/rtHz | at most 20 | extracted |
| input noise at 10 kHz, input at 0.2 and 0.6 V (design target) | 15.2 | 15.5 to 16.2 | 17.3 | nV/rtHz | at most 20 | extracted |
| input noise at 10 kHz, ff, 1.62 V, 125 C, R and C low (design target) | 14.5 |  | 16.8 | nV/rtHz | at most 20 | extracted |
| input noise, 10 Hz to 100 kHz, input at 0.4 V (not guaranteed) | 4.37 | 4.67 | 5.22 | uVrms | at most 15 | extracted |
| offset, 3 sigma of 30 samples | | | 0.940 | mV | within 6 | extracted |
| offset without mismatch (design target) | -0.270 | -0.0889 to -0.0384 | 0.357 | mV | within 0.5 | extracted |
| supply rejection at 10 kHz, input at 0.4 V (not guaranteed) | 71.2 | 77.4 | 79.1 | dB | at least 60 | extracted |
| supply current, normal mode | 0.745 | 1.04 | 1.51 (ff, 1.98 V, 125 C, R and C low) | mA | at most 1.2 at typical | extracted |
| supply current, IDDQ mode, 125 C | 0.190 | 0.190 | 0.211 | uA | at most 5 | extracted |
| supply current, IDDQ mode, 125 C, drawn test-mode block alone | 0.0823 | 0.0823 | 0.122 | uA | at most 5 | extracted, testmode.toml |
| start-up after 90% of the supply | 0 | 0 to 0.344 | 1.43 | us | at most 20 | extracted |
| start-up of the drawn bias block alone, 1 us and 1 ms ramps | 0 | 0 to 0.313 | 1.36 | us | at most 20 | extracted, bias.toml |
| tracking error, whole IP with controller | 0.0096 | 0.0232 to 0.107 | 0.448 | mV | at most 4 | extracted |
| output in IDDQ mode, whole IP with controller (design target) | 7.1e-05 | 0.00015 | 0.00033 | mV | at most 20 | extracted |
| supply current in IDDQ mode, whole IP with controller (design target) | 0.0804 | 0.104 | 0.199 | uA | at most 5 | extracted |
| peak of out after leaving IDDQ mode (design target) | 0.906 | 1.02 to 1.64 | 1.90 | mV | at most 40 | extracted |
| peak of out above inp over the supply ramps and a dip (design target) | 0.709 | 1.02 to 16.3 | 22.3 | mV | at most 40 | extracted |
| fall of out below its peak over the supply ramps and a dip (design target) | 1.19 | 1.64 to 5.66 | 6.45 | mV | at most 10 | extracted |
| fall of out below its peak after leaving IDDQ mode (design target) | 1.37 | 1.63 to 2.68 | 3.14 | mV | at most 10 | extracted |
| peak of out above inp over the supply ramps and a dip, light load, 0.1 nF (design target) | 0.587 | 1.72 to 23.2 | 50.7 | mV | at most 40 | extracted |
| fall of out below its peak over the supply ramps and a dip, light load, 0.1 nF (design target) | 0.517 | 2.01 to 41.0 | 47.8 | mV | at most 10 | extracted |
| peak of out after leaving IDDQ mode, light load, 0.1 nF (design target) | 0.741 | 1.23 to 1.41 | 1.97 | mV | at most 40 | extracted |
| fall of out below its peak after leaving IDDQ mode, light load, 0.1 nF (design target) | 1.12 | 1.58 to 2.33 | 2.33 | mV | at most 10 | extracted |
| tracking error, whole IP with controller, light load, 0.1 nF (design target) | 0.0011 | 0.0011 to 0.223 | 0.542 | mV | at most 4 | extracted |
| move of out when light_load changes 1.5 ms after the start, 0.3 nF (design target) | 0.128 | 0.150 to 0.827 | 1.40 | mV | at most 2 | extracted |
| recovery of out to 1% after light_load changes, 0.3 nF (design target) | 0 | 0 to 0.392 | 0.485 | us | at most 1 | extracted |
| move of out when light_load goes low 20 us after the start, 0.3 nF (not guaranteed) | 47.4 | 75.3 to 294 | 335 | mV | at most 400 | extracted |
| supply at which the core is released, slow ramp (design target) | 1.27 | 1.36 to 1.36 | 1.55 | V | at most 1.6 | extracted |
| supply at which the core is released, 3 sigma of 30 samples (design target) | 1.53 |  | 1.58 | V | at most 1.6 | extracted |
| supply at which the hold re-engages, slow fall (design target) | 1.12 | 1.23 to 1.23 | 1.45 | V | at most 1.52 | extracted |
| move of out through a droop to 1.55 V (design target) | 0.0276 | 0.105 to 0.120 | 0.277 | mV | at most 10 | extracted |
| peak of out above inp after a dip to 1.2 V (not guaranteed) | 1.66 | 2.58 to 16.3 | 22.3 | mV | at most 40 | extracted |
| fall of out below its peak after a dip to 1.2 V (not guaranteed) | 1.64 | 1.64 to 2.68 | 3.15 | mV | at most 10 | extracted |
| tester-pin current, bias mode (design target) | 3.53 | 4.94 | 5.15 | uA | 3 to 8 | extracted |
| tester-pin current after bias mode (design target) | 1.3e-09 | 1.3e-09 | 1.2e-05 | uA | at most 0.1 | extracted |
| model against transistors, unity-gain bandwidth | 0.0495 | 0.138 | 0.446 | % | at most 15 | model and extracted |
| gain margin of the model, 1 nF (design target) | 17.1 | 17.7 | 19.2 | dB | at least 10 | model |
| model against transistors, phase margin, 1 nF (design target) | 0.277 | 0.627 | 0.883 | deg | at most 3 | model and extracted |
| model against transistors, gain margin, 1 nF (design target) | 0.0155 | 0.0155 | 0.174 | dB | at most 1.5 | model and extracted |
| model against transistors, unity-gain bandwidth, light load, 0.1 nF (design target) | 0.371 | 1.37 | 2.20 | % | at most 15 | model and extracted |
| gm3 + gmf2 at ss_hot (design target) | 17.7 |  | 19.8 | mS | at least 16.3 | schematic, budgets.toml |
| gm2 against gm4 (design target) | 3.00 | 3.15 to 3.64 | 3.66 |  | at least 1 | schematic, budgets.toml |
| input pair headroom at 0.2 V (design target) | 0.115 | 0.294 to 0.297 | 0.430 | V | at least 0.05 | schematic, budgets.toml |
| controller bench mismatches | 0 | 0 | 0 |  | at most 0 | RTL and gate netlist |
| controller reset test, unknown outputs | 0 | 0 | 0 |  | at most 0 | RTL and gate netlist |
| controller routing, antenna and open violations | 0 | 0 | 0 |  | at most 0 | routed controller |
| controller slack, slow corner, 5% derate | 0.230 | 0.230 | 0.230 | ns | at least 0 | routed controller |
| controller slack, fast corner, 5% derate | 0.117 | 0.117 | 0.117 | ns | at least 0 | routed controller |
<!-- characteristics end -->

A start-up time of 0 means that the master bias was up before the supply reached 90% of its value, which is the case on the 1 ms ramp.

The input noise is given with the input at 0.4 V, where the specification's row reads it, and at 0.2 and 0.6 V. The input pair has the least voltage across it at 0.2 V input, 125 C and 1.62 V, and a row at ff with R and C low reads the noise there.

The supply rejection is given with the input at 0.4 V. At the crossings of doc/crossings.md (schematic) it is 60.2 dB or more at 0.2 and 0.6 V input, and least at 0.6 V input and ss, 1.62 V, -40 C with R and C low, where the tail has the least voltage across it. At ff, 1.62 V, 125 C with R and C low it is 64.3 dB.

The supply current's limit of 1.2 mA holds at the typical corner alone, as the specification gives it. The current rises with temperature, because the master current is PTAT over the resistor. Its row therefore gives the minimum and maximum over the characterised corners and every crossing of doc/crossings.md, all on extracted netlists, and the maximum is given with its condition. The crossings run the current bench on the extractions of the three drawn blocks. The schematic draws 1.256 mA at tt and 125 C and 1.265 mA at ss, 1.62 V and 125 C in the test program (doc/design_notes.md, "Test program").

The offset without mismatch is held under 0.5 mV by a design target at the characterised corners. At four crossings of the ranges outside them it exceeds that, up to -1.04 mV (ff, 1.62 V, 125 C, R and C low, 0.2 V input), as doc/crossings.md gives. With the random part (0.78 mV at 3 sigma) it stays far under the 6 mV limit.

## Load ranges

The pin light_load selects the compensation for one of two load ranges, and the table gives the bandwidth and phase margin of each range at every characterised corner.

light_load low keeps all of Cm1 (74 pF) between the first stage and out. High opens 47 pF of it through an NMOS switch and leaves 27 pF, so the bandwidth rises about 2.6 times for loads of 0.1 to 0.3 nF. The design target of the light range is 2.6 MHz at 0.1 nF at every corner. The pin is static and has no pull-down, so tie it to vdd or vss, or drive it from logic on the same supply.

Change light_load before power-up or in IDDQ mode, or in normal mode once 1.5 ms have passed since the amplifier was released (after power-up, a reset or an IDDQ screen). The open part of Cm1 floats in the light range and is pulled to out by a keeper of 0.6 to 4.5 MOhm, and after 1.5 ms its plate lies within about 2 mV of out. A change then moves out by 1.4 mV or less (row mode_change, at most 2 mV). A change to the normal range sooner after a release lands the plate's charge on the first stage and pulls out down by up to 0.34 V, and out recovers to within 1% in 0.49 us or less (rows mode_kick, not guaranteed, at most 400 mV, and mode_recovery, at most 1 us). A regulator that copies the reference sees that dip, so keep to the rule above.

<!-- ranges begin -->
The table below is written by `make datasheet` (cesloadbuffer/datasheet.py) from the sign-off values of the .ci/run of 2026-12-26 at 956abc2 on a clean clone with an empty HOME (3487 s, exit 0). Each figure is the least over both input levels and the loads of its row, and the bandwidth with light_load low is read at 1 nF.

| light_load | Load (nF) | Corner | Unity-gain bandwidth (MHz) | Phase margin (deg) |
|---|---|---|---|---|
| low | 0.7 to 1.3 | tt | 1.55 | 65.4 |
| low | 0.7 to 1.3 | ss_hot | 1.40 | 64.9 |
| low | 0.7 to 1.3 | ss_cold | 1.08 | 70.7 |
| low | 0.7 to 1.3 | ff_cold | 1.92 | 64.6 |
| high | 0.1 to 0.3 | tt | 4.02 | 58.7 |
| high | 0.1 to 0.3 | ss_hot | 3.61 | 57.8 |
| high | 0.1 to 0.3 | ss_cold | 2.85 | 64.7 |
| high | 0.1 to 0.3 | ff_cold | 4.98 | 57.7 |
<!-- ranges end -->

## Power-up, brown-out and droop

The ready detector releases the amplifier once the supply carries the input stage at 0.6 V input, and holds it again about 0.1 V lower, so the hold never engages inside the supply range of 1.62 to 1.98 V. The release and re-engage supplies are read on a ramp from 1.2 to 1.8 V in 200 us and a fall to 0.9 V in 300 us (benches/supply.sp). With mismatch, 30 samples at ss_cold, the release stays at or under 1.60 V at 3 sigma, which the row release_supply_mismatch gives above.

A brown-out to 1.2 V (1 us edges, 10 us at 1.2 V, rst_n high, benches/startup.sp) re-engages the hold wherever 1.2 V is under the re-engage supply, and out then rises again monotonically once the supply returns. At ss_hot the re-engage supply is under 1.2 V, so the amplifier rides through the dip. A droop from the corner's supply to 1.55 V and back (10 us edges, 20 us at 1.55 V, benches/droop.sp) stays above every re-engage supply, and the loop holds out through it.

<!-- supply begin -->
The table below is written by `make datasheet` (cesloadbuffer/datasheet.py) from the sign-off values of the .ci/run of 2026-12-26 at 956abc2 on a clean clone with an empty HOME (3487 s, exit 0). Each figure is the worst of 0.2 and 0.6 V input.

| Corner | Release (V) | Re-engage (V) | Peak above inp after the dip (mV) | Fall below its peak after the dip (mV) | Move through the droop (mV) |
|---|---|---|---|---|---|
| tt | 1.36 | 1.23 | 16.3 | 2.68 | 0.120 |
| ss_hot | 1.27 | 1.13 | 1.97 | 2.48 | 0.0303 |
| ss_cold | 1.55 | 1.45 | 12.4 | 3.15 | 0.141 |
| ff_cold | 1.48 | 1.39 | 22.3 | 3.15 | 0.277 |
<!-- supply end -->

## Production test

`python3 -m cesloadbuffer.tester --mode normal|iddq|bias` runs the whole IP on transistors, with the controller as its gate netlist, and prints each figure with its limit and PASS or FAIL. README.md gives its options, its windows and its exit status. It reads its limits from the same rows as sign-off:

| Mode | Figure | Limit | Unit |
|---|---|---|---|
| normal | tracking error at 0.4 V | at most 4 | mV |
| normal | tracking error at 0.2 V | at most 4 | mV |
| normal | tracking error at 0.6 V | at most 4 | mV |
| normal | supply current | at most 1.2 at tt | mA |
| normal | tester-pin current | at most 0.1 | uA |
| iddq | supply current (IDDQ) | at most 5 | uA |
| iddq | output voltage 8 us after the frame | at most 20 | mV |
| bias | tester-pin current | 3 to 8 | uA |
| bias | tracking error at 0.4 V | at most 4 | mV |

With --light-load the program runs normal mode with light_load high into 0.1 nF and 25 kOhm, against the same limits. The supply current's limit holds at tt, 27 C and 1.8 V alone, so the program prints that figure as not judged at any other condition. The IDDQ limit is the specification's at 125 C, and the program judges it at every condition.

In the same CI run as the characteristics, `make tester` ran the three modes at tt, 27 C and 1.8 V on the schematic netlists with the controller's gate netlist, and every figure passed:

| Mode | Figure | Value | Unit | Result |
|---|---|---|---|---|
| normal | tracking error at 0.4 / 0.2 / 0.6 V | 0.078 / 0.083 / 0.130 | mV | PASS |
| normal | supply current | 1.037 | mA | PASS |
| normal | tester-pin current | under 0.0001 | uA | PASS |
| iddq | supply current (IDDQ) | 0.129 | uA | PASS |
| iddq | output voltage 8 us after the frame | under 0.1 | mV | PASS |
| bias | tester-pin current | 4.937 | uA | PASS |
| bias | tracking error at 0.4 V | 0.078 | mV | PASS |

## Typical curves

The loop gain, the steps and the noise density are from `make plots` at 3d76952 on 2026-12-26, on the schematic netlists at tt, 27 C and 1.8 V. At tt and 0.4 V input the schematic crosses unity gain at 1.68 MHz into 1 nF and at 4.42 MHz into 0.1 nF with light_load high (from that run), and the extracted blocks at 1.56 MHz into 1 nF (from the model bench in the CI run above), so these curves read about 7% fast. The loop gain with light_load high shows the keeper's doublet as a rise in phase between 1 and 10 kHz.

![Loop gain at 0.7, 1 and 1.3 nF](plots/tt_loop.png)

![Steps of 0.4 V into 1 nF](plots/tt_step.png)

![Loop gain with light_load high at 0.1 and 0.3 nF](plots/tt_light_loop.png)

![Steps of 0.4 V into 0.1 nF with light_load high](plots/tt_light_step.png)

![Input noise density](plots/tt_noise.png)

The drawn blocks, from `make layout-plot`:

![Drawn core](plots/core_layout.png)

![Drawn bias block](plots/bias_layout.png)

![Drawn test-mode block](plots/testmode_layout.png)

## Behavioural model

models/cesloadbuffer.va is a Verilog-A model for OpenVAF, with the pins inp, inn, out and ref. It is the small-signal equivalent circuit of Fig. 4(b) of the DFCFC paper: gm1, gm2, gm3 and gmf2 with each stage's output resistance and capacitance, Cm1, the DFC stage (gm4, its output resistance and capacitance, and Cm2), the first stage's slew limit at the tail current, and an input noise source with a white and a flicker part. It adds the stage-1 mirror's pole, which Fig. 4(b) leaves out and which costs about 7 degrees of phase margin. `make model` compiles it, and ngspice loads it with `pre_osdi`.

The model bench (`python3 -m cesloadbuffer.model bench`, run by sign-off at every corner) characterises the extracted core at its operating point. It measures the core's admittances between its nodes with AC sources held through 1 F, the tail current with v1 held and the input steered, and the closed-loop input noise. Those figures become the model's parameters, and the bench compares the model's loop gain and noise with the transistors'. doc/sweeps.md lists each corner's parameters.

The model leaves out the output stage's large-signal behaviour, so its settling times read shorter than the transistors'. Use it for loop gain, margins and noise, and for long sweeps. `make sweeps` runs it from 0.1 to 1.5 nF and from 1 Hz to 1 MHz at every corner (doc/sweeps.md).

![Model margins against load](plots/sweep_margins.png)

## Application notes

- **Load.** With light_load low every row holds for 0.7 to 1.3 nF with 25 kOhm, and with light_load high the light-load rows hold for 0.1 to 0.3 nF (Load ranges above). Loads between 0.3 and 0.7 nF are simulated with light_load low at 0.3 and 0.5 nF (row pm_mid).
- **Power-up into a light load.** With light_load high and 0.1 nF, a supply ramp as fast as 1 us lifts out by up to 48 mV while the supply is below about 0.7 V, before the out hold can conduct, and the hold then takes it back to vss. Above that supply out rises once to inp. The row ramp_monotonic_light, which includes the 1 us ramp, is therefore open. The dip stays within 2.4 mV of monotonic and the 1 ms ramp within 4.1 mV, except at ss_hot with 0.2 V input, where out falls 10.5 mV on the 1 ms ramp, on the extracted blocks in the CI run that the tables name. The wake-ups stay within 10 mV (row wake_monotonic_light). A brown-out to 1.2 V with a 1 us fall at the fast, cold corner lets out rise by up to 51 mV before the hold is set, against 40 mV in the row ramp_overshoot_light, which is therefore open too. At the other corners, and with light_load low at every corner, the peak stays within 40 mV.
- **Sense pin.** Tie inn to out at the load capacitor, not at the macro. The loop then regulates the voltage at the capacitor, and the wire's drop carries no error.
- **Power-up.** Hold rst_n low while vdd rises. The controller's flip-flops come up in an unknown state, and rst_n low holds them in normal mode until the supply is valid. out is held at vss until the release and then rises to inp without falling back, on supply ramps of 1 us and 1 ms (rows ramp_overshoot and ramp_monotonic).
- **Wake-up.** After reset or the IDDQ screen the bias block holds the amplifier at its operating point, with out at vss, until the master bias runs and the supply carries the input stage at 0.6 V input. out then rises to inp at the slew rate without overshoot and without falling back (rows wake_overshoot and wake_monotonic), so the regulator's reference is not kicked.
- **IDDQ.** In IDDQ mode out is held at vss, so the regulator's reference is 0 V during the screen. After the screen, pulse rst_n low or send a normal frame. The whole-IP bench (benches/function.sp) pulses rst_n for 1 us and reads the tracking error within its limit 28 us after the pulse.
