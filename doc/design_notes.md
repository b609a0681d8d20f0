# Design notes

These notes record how cesloadbuffer was sized and drawn and what went wrong on the way. Figures come from ngspice 45 on the sky130A combined models. A figure from a CI run names its commit: "the CI run at 1e79132" is the `.ci/run` of 2026-12-24 at that commit on a clean clone with an empty HOME, on this machine (8 cores, 1106 s, exit 0), whose circuit figures are those of the CI run at e8cbef6 (952 s). In these runs signoff/cesloadbuffer.toml simulates the drawn core's capacitance-only extraction with bias and testmode as schematic, and signoff/budgets.toml reads the device figures from the core's schematic. From the CI run at 39f311a on, it simulates the extractions of all three drawn blocks. Other figures come from `signoff sim CONFIG BENCH --corner CORNER` or from the command that a note names. The corners are the locked ones: tt (1.8 V, 27 C), ss_hot (1.62 V, 125 C, R and C high), ss_cold (1.62 V, -40 C, R and C high) and ff_cold (1.98 V, -40 C, R and C low).

## Operating point

The master current is 5 uA from a beta multiplier with K = 8 and 16.6 kOhm of res_high_po. It is PTAT over R, so it reads 4.97 uA at tt, 5.16 uA at ss_hot, 3.64 uA at ss_cold and 5.14 uA at ff_cold (benches/bias_check.sp, which no configuration runs, run on the schematic at each locked corner through cesloadbuffer.sim.run_bench at d78daf8 on 2026-12-24). Every other current is a ratio of it.

| Branch | Current at tt | Set by |
|---|---|---|
| bias, start-up | 10.2 uA | beta multiplier, start-up idle 0.27 uA |
| input pair tail | 90 uA | 18 pbias units |
| stage 2 | 120 uA | M24, 16 nbias units; M21 takes 40 uA |
| DFC | about I_Q / 33 | M41 = M3 / 33 |
| output, I_Q | 0.73 mA | Mf, 156 fingers of M21's 2.625/1 unit |
| supply, measured | 1.04 mA | current bench, tt, the CI run at 1e79132 |

The balance of M23 against M24 pins v1 at the gate voltage that gives M21 its 40 uA, and Mf then carries I_Q by the ratio of widths. M21 and Mf are one 2.625/1 unit at one current density, so they can be drawn as one row and the ratio holds within the match's 1%. Mf had 156 fingers of 2.5/1 before the core was drawn; taking M21's unit raised I_Q by about 5% and gm3 + gmf2 at ss_hot from 16.8 to 17.6 mS. The stage-1 mirror is not built from that unit, as the noise note below explains, so v1 does not equal the mirror gate by construction, and M21's width (21 um rather than 20 um) centres the resulting systematic offset over the corners.

## DFCFC sizing

The sizing follows Section III.C of "Three-Stage Large Capacitive Load Amplifier with Damping-Factor-Control Frequency Compensation". benches/operating_point.sp prints every device value used here at each corner, load and input level, on the core's schematic. The numbers below are its figures at tt, 1 nF and 0.2 V input in the CI run at 1e79132 (signoff/budgets.toml).

1. Measure the output stage. gm3 = 10.8 mS (M3, 1000/0.35) and gmf2 = 10.0 mS (Mf) at I_Q = 0.73 mA. Their sum at ss_hot and 0.2 V input is 17.6 mS, above the specification's 2·2π·1 MHz·1.3 nF = 16.3 mS.
2. Measure Cp2 at v2 (cp2_pf). It is the gate capacitance of M3 and M41 plus the drain junctions of M23 and M24 from the device models: 1.73 pF, without the wiring that the extraction adds.
3. Take gm2 = 2·gm21 = 1.13 mS, because M23 mirrors M22 at 1:2, and gm1 = 0.84 mS (one side of the pair at 45 uA).
4. Equation 18 gives gm4 = gmf2·(Cp2/CL)·[1 + sqrt(1 + 2·(CL/Cp2)·gm2·gm3/gmf2²)] = 0.22 mS (gm4_eq18_ms). M41 at M3/33 gives 0.31 mS (gm4_ms), so the damping is at or above the Butterworth value at every corner.
5. Equation 20 gives the Butterworth Cm1 = 26 pF (cm1_eq20_pf), which would put the crossover near 5 MHz. The specification needs 1 MHz with margin at the slowest corner, and a larger Cm1 buys phase margin, so Cm1 is set by the bandwidth instead: Cm1 = gm1/(2π·1.8 MHz) = 74 pF (four 96 x 96 um MIM units). The crossover of the extracted core is 1.53 to 1.57 MHz at tt at 1 nF (CI run at 1e79132).
6. Check the conditions of the transfer function. Cm2 = 20 pF is twelve times Cp2, twice the first cut's value, for the falling step described below. The DFC block's gain is gm41/(gds41 + gds42) = 56 (dfc_gain) above its filter corner. Its transition gload/(2π·Cm2) is 5.5 uS/(2π·20 pF) = 44 kHz at tt, under a tenth of the crossover. The DC filter of M42's gate (2 MOhm of res_high_po, 3.9 pF) has its corner near 20 kHz by those values.
7. Check the phase budget with the whole loop. The DFC block's finite admittance and the stage-1 mirror's pole and zero are inside the simulated loop gain, so the stability bench's margin carries them. On the extracted core the smallest phase margin is 63.5 degrees (ss_hot, 1.3 nF, 0.6 V) and the smallest gain margin 16.1 dB (ff_cold, 1.3 nF, 0.2 V), in the CI run at 1e79132.

## Drawn core

layout/core.py draws input_stage, gain_stage, output_stage, feedforward, dfc, Cm1 and cm1_switch from the kit's layers in one klayout.db script (`make layout`, about 3 s). Each device group is drawn in a cell of its own about a local origin and placed in the top cell core by a shift, in the script's list of place lines. The routes between the groups are taken from the placed devices' stripes and buses and from two tables of named tracks, X and Y. To move a group, you change its place line (a shift of Mf or of Cm1 by 1 um passed both DRC decks and the match in a scratch copy). A move of Mf in y must keep M21's n22 bus level with the gain stage's, because they meet on one straight met2 line. The core is 393.0 x 205.5 um, 80,762 um², 1% over the plan's 0.08 mm² (core.area_um2, printed by sign-off), and `make layout-plot` writes doc/plots/core_layout.png. signoff/core.toml checks it alone (KLayout's deck and Magic's full rules, the match against cells/core.spice, and the row core_pm), and signoff/cesloadbuffer.toml simulates its capacitance-only extraction in every bench, together with those of the bias and test-mode blocks.

![Drawn core](plots/core_layout.png)

| Group | Cell | How it is drawn |
|---|---|---|
| pair M11, M12 | input_pair | two rows of four 30-finger units, ABBA over BAAB, a dummy at each row end with its gate on ns, the source bus between the rows, one n-well with an n-tap ring |
| mirror M14, M15 | mirror | two rows of ten 9/8 fingers, five of each side a row, the rows swapped for a common centroid, dummies with their gates on the drain at their end, a p-tap ring |
| M21 and Mf | feedforward | one 2.625/1 unit; M21's eight fingers sit in Mf's first row on their own diffusion, tap ring and source metal |
| M22, M23, M41, XM27 | gain_stage | each on its own diffusion in one n-well; XM27, the v2 diode (four 40/0.35 fingers), lies under C41 (x 139 to 143 um, y 4 to 44 um) |
| XM26 | gain_stage | two 10/0.35 fingers in their own p-tap ring beside XM27, drain on the v2 bus |
| XMH | out_hold | one row of sixty 10/0.35 fingers above the Mf rows (x 199 to 248 um, y 62 to 72 um), source and ring on Mf's return strip, drain on a 2 um met2 bus to the out riser |
| M13 and M24 | tail_and_sink | unit rows at one orientation, beside each other |
| M16, M17 and M43 to M45 | hold_gate, precharge | see below |
| Cm1 | cm1 | Cm1a as two 96 x 70 um units in the lower row (y 2 to 72 um), bottom plate (met3) on out; Cm1b as two 96 x 122.5 um units in the upper row (y 75.5 to 198 um), bottom plate on cm1b; top plates on v1; over Mf, XMH, M3 and the switch, under a met5 sheet split between out and cm1b |
| XMS, XMP, XMN, XMK1 to XMK12 | cm1_switch | XMS (six 5/0.15 fingers), XMP and XMN in one row, each in its own tap ring; the keeper above them in two strips of six 0.42/8 gates in one p-tap ring, joined at their right ends |
| Cm2, C41 | cm2, c41 | one 78 x 128 um unit (top plate v2, bottom plate d4) over R41 and M42; one 44 x 44 um unit beside it |
| R41 and M42 | dfc_load | R41 as forty straight 0.35 x 53.75 um bars joined in li1, M42 as two 6/2 fingers below it |

Layout choices that differ from the plan:
- With 50 um fingers a continuous pair row breaks Magic's rule that p-diffusion lies within 15 um of an n-tap (LU.3), so each row is four diffusions with n-tap columns between them.
- The sign-off match drops a dummy only when its drain, gate and source are on one net, which is why the dummy gates sit on ns or on the drain at their end.
- Cm2's bottom plate adds its substrate capacitance to the node it sits on. A capacitor of 67 fF, the bottom plate's substrate capacitance of the first 70 x 70 um unit scaled from the plan's 0.5 pF under Cm1, was added to v2 or to d4 in scratch copies of the schematic, and the stability bench at 1.3 nF (`signoff sim` on those copies) gave 63.39 against 63.48 degrees at ff_cold and 63.35 against 63.42 at ss_hot, so the bottom plate is on d4 and Cp2 stays smaller.
- Cm2 grew to 20 pF after the step response below, so it is one 78 x 128 um unit that fills the middle column. C41 moved below the v1 crossing, where no device lies under it.

### Returns, output path and shield

The output currents and the currents that set I_Q each have their own return to the pins. Mf returns to the vss pin on a 5 um met1 strap, and M3 takes a met1 and met2 riser from the vdd pin. M24 returns to the vss pin and M13 to the vdd pin on met4 of their own, because the bias block's reference will join the pins there, and I_Q moves by about 0.21 mS of gm3 + gmf2 for each mV between M24's source and that reference. M24's riser is 20 um wide and centred on the input pair, so both sides of the pair see it alike, and it turns into an 8.7 um band along the bottom edge. M24's source bus is 2.8 um of met2 with a via stack as wide as the riser, because its 16 fingers feed the riser from one side. M13's riser is as wide as M13 and turns into a 10 um band along the top edge. The hold gate's p-tap ring is tied to M24's source bus and carries no current. The mirror, M42 and C41 return on the quiet met3 rail (about 0.11 mA), and M21's source joins it about 9 um from the vss pin, the one point where the sources of M21 and the mirror meet.

The drops were computed by hand from the kit's nominal sheet resistances (0.125 Ohm/sq for met1 and met2, 0.047 Ohm/sq for met3 and met4) and cut resistances (4.5 Ohm for via, 3.41 Ohm for via2 and via3), with the bias currents at tt. At 125 C the metal is about 38% more resistive (0.0039 per K) and the currents are about 20% higher, which raises each drop by about two thirds.

| Path | Current | Resistance | Drop at 27 C | Drop at 125 C |
|---|---|---|---|---|
| M24's source to the vss pin | 80 uA | 1.6 Ohm | 0.13 mV | 0.21 mV |
| M13's source to the vdd pin | 90 uA | 1.0 Ohm | 0.09 mV | 0.15 mV |
| the mirror's sources to the point where M21 joins | 90 uA, 112 uA below M42 | | 0.59 mV | 0.97 mV |
| M21's source to that point | 40 uA | 15.3 Ohm | 0.61 mV | 1.01 mV |

M24's return used to run over 42 um of 0.8 um met2 and then share the quiet rail, about 1.5 mV. Taking its 80 uA off the rail also brings the mirror's sources to within 0.05 mV of M21's, where they were about 0.3 mV higher.

M3's drain runs to the out riser on a 2.5 um met2 bus with a 2.5 um met1 strap under it, about 2 Ohm where one 0.8 um met2 bus gave 11 Ohm. The v2 bus now lies between M3 and the out bus, so that M3's gate drops do not cross out. M3's source and drain stripes are widened to 0.40 um in met1, and the out riser between M3 and Mf to 3.4 um.

The electromigration figures used here are the kit's own, from the technology LEF of its standard-cell libraries (sky130_fd_sc_hd technology LEF, layers met1 to met5, DCCURRENTDENSITY). They are average currents at a junction temperature of 90 C: 2.8 mA/um for met1 and met2, 6.8 mA/um for met3 and met4, and 0.36, 0.29 and 0.48 mA a cut for mcon, via and via2. Derated to 125 C by Black's equation with n = 2 and 0.8 eV (a factor of 0.325) they become 0.91 mA/um for met1 and met2 and 2.2 mA/um for met3 and met4. The layout is held to 0.65 mA/um for met1 and met2 and 1.5 mA/um for met3 and met4, about 70% of the derated figures. Cuts are held to the derated LEF figures, 0.12 mA for mcon, 0.094 mA for via and 0.16 mA for via2. With the worst current of 1.5 mA in M3 and in Mf (the extracted core draws up to 1.51 mA at ff, 1.98 V, 125 C with R and C low, doc/crossings.md, the crossings run at 2adcf81), every wire of the output path stays within them:

| Wire | Layer | Width | Current | Density | Limit |
|---|---|---|---|---|---|
| M3's source and drain stripes | met1 | 0.40 um | 0.15 mA | 0.38 mA/um | 0.65 mA/um |
| M3's drain bus | met2 and met1 | 2.5 um each | 1.5 mA | 0.30 mA/um a layer, 0.60 in met2 alone | 0.65 mA/um |
| out riser from M3 to Mf | met1 | 3.4 um | 1.5 mA | 0.44 mA/um | 0.65 mA/um |
| M3's riser from the vdd pin | met1 and met2 | 4.0 um each | 1.5 mA | 0.19 mA/um a layer | 0.65 mA/um |
| Mf's drain bus of 40 fingers | met2 | 0.8 um | 0.38 mA | 0.48 mA/um | 0.65 mA/um |
| Mf's source bus of 40 fingers | met1 | 2.0 um | 0.38 mA | 0.19 mA/um | 0.65 mA/um |
| Mf's strap to the vss pin | met1 | 5.0 um | 1.5 mA | 0.30 mA/um | 0.65 mA/um |
| vss pin pad, Mf's stack to the label | met3 | 4.0 um | 1.5 mA | 0.38 mA/um | 1.5 mA/um |
| via1 onto Mf's drain buses, 12 cuts each | via | | 0.38 mA | 0.032 mA a cut | 0.094 mA |
| via2 of Mf's stack and of M3's riser, 60 and 50 cuts | via2 | | 1.5 mA | 0.030 mA a cut | 0.16 mA |

The worst densities are therefore 0.44 mA/um in met1, 0.48 mA/um in met2 and 0.38 mA/um in met3. The out pin's own stack carries only the load current.

A met5 sheet covers Cm1 (x 191.5 to 388.5 um, y 1.5 to 198.5 um), so that met5 which the chip runs over the core couples into a plate net and not into v1, Cm1's top plate. The sheet is split over the gap between the rows, with the met5 spacing of 1.6 um between its parts. The part over Cm1a is on out and the part over Cm1b on cm1b, and each is tied to its own bottom plate through via3 and via4 on two met4 islands in the column gap, clear of v1's bridges. In the light range Cm1b's plate floats, so a sheet on out over Cm1b would add its coupling to Cm1a, which sets the light range's bandwidth. The extraction gives the following wiring capacitance, against a scratch copy with the whole sheet on out, and the unity-gain frequency at 0.3 nF, 0.6 V input and light_load high (`signoff sim signoff/core.toml stability --corner tt,ss_cold --at cload=0.3n --at light_load=1 --at vcm=0.6`):

| Sheet | v1 to out | v1 to cm1b | Unity-gain frequency at ss_cold | at tt |
|---|---|---|---|---|
| split (as drawn) | 2.24 pF | 3.65 pF | 2.86 MHz | 4.08 MHz |
| all on out | 3.88 pF | 2.01 pF | 2.74 MHz | 3.89 MHz |

With the split, Cm1a acts as about 29.1 pF (26.9 pF drawn) and Cm1b as about 50.7 pF (47.0 pF drawn). cm1b also has 0.33 pF to vss and 95 fF to out. Neither DRC deck limits the width of met5. The kit's density deck, which signoff runs only on finished tiles, asks a chip to keep at least 24% of its area free of met5 (m5.pd.1d), and the sheet covers 48% of the core. When the sheet was one piece on out over four equal units, it added 2.58 pF from v1 to out and took the unity-gain frequency at 1 nF and ss_cold from 1.114 to 1.082 MHz (see Unity-gain bandwidth at ss_cold below).

The pair's n-tap ring, the three n-tap columns between its units and the mirror's p-tap ring reach met1 through an mcon at most 8 um from the next (65 on the pair's ring, 51 on its columns and 43 on the mirror's ring). The contacts sit between the met1 stripes that cross each ring, and a met2 strip over each tap joins them through via1. The pair's met2 is broken where M42's return crosses it at y = 66 um, and each half reaches the vdd riser on its own met2 (y = 30 and 90 um). The mirror's met2 joins the mirror's source bus at the left side of its ring. layout/core.py prints the number of contacts, and it stops with an error when a tap has no room for a contact within 10 um.

The hold gate M16 and M17 sits above the right end of the mirror (x 79 to 95 um, y 158 to 191 um), the NMOS in its own p-tap ring and the PMOS in its own n-well. Their sources meet on a met1 bus that drops onto one of the mirror's own gate drops, and the extraction puts 41 fF more on nm than before, about half of it to v1 between the gate's stripes. M43 to M45 sit in a row above M22, M23 and M41 (x 115 to 138 um, y 41 to 52 um) with M44's n-well joined to theirs, and bias_ok and bias_ok_b run from the left edge over the hold gate and down beside the mirror on met3 (x = 105.5 and 107 um). The wider return band and source bus of M24 grew the core from 389.0 x 202.5 um to 389.0 x 205.5 um (79,940 um²), and the longer input pair later widened it to 393.0 x 205.5 um. The out hold XMH, the v2 diode XM27 and its switch XM26 fit in free space under C41 and Cm1, so the outline did not change. XMH's source and its tap ring return on Mf's own strip, because it carries up to 0.84 mA while held. Its gate is reached by a met2 line of bias_ok_b that runs under Cm2 from the met3 drop at x = 105.5 um.

Cm1b's switch, its inverter and the keeper sit right of M3 under Cm1b (x 223 to 291 um, y 132 to 156 um). The sources of XMS lie on M3's 2.5 um drain bus, and the keeper's out end drops onto the same bus. The drains of XMS and the keeper's cm1b end reach Cm1b's plate through one via stack in the column gap at x = 290 um, where cm1b is labelled on met3, so that a bench can probe or set xdut.xcore.cm1b. The group's vdd comes from M3's riser on met2 at y = 190 um, and its vss from the top of Mf's return strip on a met1 riser at x = 193 um and a met2 line over M3 at y = 145 um. Neither carries more than leakage and the inverter's switching current. light_load runs on met1 to the top edge at x = 223.5 um, where it is labelled. out's own stack onto Cm1a's plate is in the column gap at y = 66 um. The group fits under Cm1 without moving any other group, so the outline stays 389.0 x 205.5 um (79,940 um²). core_pm on the extracted core lies between 65.04 degrees (ff_cold, 0.6 V input) and 72.00 degrees (ss_cold, 0.6 V) in `signoff run signoff/core.toml -j 2`, which ends SIGNOFF PASS. Its planted fault tests/faults/cm1_gate_inverted.patch drives XMS's gate from light_load itself, in cells/cm1_switch.spice and in the drawing, and takes core_pm to 32.6 to 43.3 degrees, because Cm1b then reaches out only through the keeper in the normal range.

### RC extraction

A capacitance-only extraction cannot see a drop on the returns, so `make rc-check` (scripts/rc_check.py, outside CI) extracts the core both ways and runs the offset bench without mismatch and an operating-point deck that sums gm and I_D over the extracted fingers of M3 and Mf and reads each finger's source of M24 against the vss pin and of M13 against the vdd pin. Its last run was on 2026-12-26 at 43e6e8d, on the core as drawn with the input pair at 0.27 um. That run gave:

| Figure | C only | RC |
|---|---|---|
| offset at tt, 0.2 V / 0.6 V (mV) | -0.089 / -0.038 | -0.095 / -0.043 |
| offset at ss_hot, 0.2 V / 0.6 V (mV) | -0.270 / -0.149 | -0.273 / -0.150 |
| offset at ss_cold, 0.2 V / 0.6 V (mV) | 0.345 / 0.356 | 0.341 / 0.353 |
| offset at ff_cold, 0.2 V / 0.6 V (mV) | 0.016 / 0.045 | 0.010 / 0.040 |
| I_Q at ss_hot, 0.2 V / 0.6 V (mA) | 0.759 / 0.832 | 0.753 / 0.827 |
| gm3 + gmf2 at ss_hot, 0.2 V / 0.6 V (mS) | 17.53 / 19.57 | 17.40 / 19.47 |
| M24's sources above the vss pin at ss_hot, over its 16 fingers (mV) | | 0.233 to 0.320 |
| M13's sources below the vdd pin at ss_hot, over its 18 fingers (mV) | | 0.202 to 0.275 |

The run before, with the pair at 0.25 um and the pins 4 um further left (2026-12-25), gave 0.229 to 0.316 mV for M24 and 0.200 to 0.272 mV for M13, and 17.32 mS. The run before that, on the layout before the grouped drawing and the re-cut (2026-12-24), gave 0.234 to 0.326 mV for M24 and 0.201 to 0.274 mV for M13, and 17.30 mS. An earlier run on the grouped drawing read one of M13's source nodes at 1.25 mV. That node was the source of an M3 finger, because the check read the node names from one extraction and simulated another (see Node names across RC extractions below).

Before the returns, the output path and the shield were redrawn, the same check gave an RC offset within 0.02 mV of the C-only one, I_Q 2.9% lower and gm3 + gmf2 at ss_hot and 0.2 V of 17.04 mS, 0.41 mS below the C-only figure. The returns now cost 0.13 mS, and the row's margin at 0.2 V is 6.8% (17.40 mS against 16.3 mS). The offset moves by 0.008 mV at most.

The drop at M24's sources misses the 0.3 mV that the plan gives between M24's source and the pin by 0.020 mV at the worst finger (0.016 and 0.026 mV in the runs before). A scratch nodal solve of the vss net of the RC netlist (numpy, 95 uA injected evenly at M24's 16 source terminals, the rest of the net unloaded) puts 0.11 mV of it in the return metal, from the met1 node that Magic joins the fingers' stripes to, up to the pin, and the rest, 25 to 43 Ohm for each finger, between the device's terminal and that node: the finger's own licon, li1 and mcon column. The same solve on the vdd net gives 0.10 to 0.13 mV of metal for M13. That part is degeneration of each finger. M24's reference in the bias block, XM27, is the same 5/1 finger at the same 5 uA, so once it is drawn with the same contact column it has the same degeneration and the mirror's ratio does not move; the return metal does move it. The miss stays in signoff/pending with the three recorded attempts of the failure note below. The RC netlist has about 30,000 resistors, and the whole check took 29 minutes on 8 cores in its last run, which is why it stays out of CI.

## Drawn bias and test-mode blocks

layout/bias.py and layout/testmode.py draw the other two analog blocks with the core's primitives, which live in layout/draw.py (devices with their tap rings, taps, vias, MIM units, resistor bars, and the group and track helpers). `make layout` draws all three blocks, and `make layout-plot` writes a picture of each. Each block is signed off alone (signoff/bias.toml and signoff/testmode.toml, KLayout's deck, Magic's full rules and the match), and signoff/cesloadbuffer.toml simulates the capacitance-only extractions of core, bias and testmode in every bench, with only the controller as its gate netlist or under co-simulation.

![Drawn bias block](plots/bias_layout.png)

The bias block is 267.6 x 86.5 um (23,145 um², bias.area_um2). Its NMOS devices stand in one row and its PMOS devices in another above it, each device in its own tap ring, with a channel of met2 tracks above each row and met3 verticals between the rows. The two MIM units (XC1, 35 x 35 um, and XC2, 40 x 40 um) are stacked at the left, beside the devices, with their bottom plates on the vdd rail. The input copy XM12 (eight 50/0.25 fingers) stands as a column at the right edge.

| Group | Matching | How it is drawn |
|---|---|---|
| M1 and M2A to M2H | the 1:8 ratio sets the master current | one row in one p-tap ring: a dummy, four M2 units, M1, four M2 units and a dummy, each unit a 5/1 diffusion of its own at a 2.6 um pitch, so M1 sits at the centroid of the M2 units |
| M3, M4, XM26 and XM11 | M3 against M4, and the pbias copies | one vertical 20/1 finger each (10/1 for XM11), gate bus above, side by side with XM15 in the PMOS mirror group |
| XM43 to XM46 | none, but lost must stay small | XM43 and XM44 at the ends of the latch's PMOS and NMOS groups, beside XM45 and XM46, so that lost runs about 20 um in each channel |
| R1 | only its total | five straight 0.69 x 6.11 um bars at a 1.4 um pitch, joined in li1 |
| XM5 (testmode) | a 1:1 copy of M4 | one vertical 20/1 finger with its gate bus above, as M4 |

The master bias's references return on met4 lines of their own. The sources of M1, the dummies and their ring, R1's grounded end, XM13, XM14 and XM27 reach a met4 line that joins the vss rail only through a via3 array under the vss pin at the lower right corner (265.9, 1.5 um, met3). The sources of M3, M4, XM26, XM11 and XM15 reach a met4 line that joins the vdd rail only under the vdd pin at the upper right corner (265.9, 85.0 um). The inverters, the hold latch and the loss detector, whose switching currents are the only ones of the block that change, and XM29 return on the rails. In the macro the core sits to the right of the bias block, where pbias, ncore, bias_ok and bias_ok_b leave on met2 at the right edge (y 69.1 to 72.4 um), and the test-mode block below it, where pd, pd_b, nbias and pbias leave on met1 at the bottom edge (x 191.6 to 195.8 um). The macro's straps take the bias block's vss pin to the core's vss pin (185.0, -2.0 um in the core) and its vdd pin to the core's vdd pin (185.0, 194.5 um), where M24's and M13's met4 returns land, so each pair of references meets at one point that carries no other current.

![Drawn test-mode block](plots/testmode_layout.png)

The test-mode block is 26.3 x 27.2 um (715 um², testmode.area_um2). The two inverters stand in two columns at the left, each NMOS below its PMOS, the transmission gate XM6 and XM7 in the middle, and XM5 at the right with its n-well joined to XM7's. vdd and vss run on met3 rails along the top and bottom edges. pd, pd_b and pbias leave at the top edge on met1, towards the bias block, bias_en at the left edge on met2 and ibias_tp at the bottom edge on met2.

### What moved against the schematic

The table compares the CI run at 75f5270, with the core extracted and the bias and test-mode blocks as schematics, with the CI run at 3b8c377, with all three extracted. R1 was then one 0.69 x 35 um device in the schematic, which the model gives the same 17.0 kOhm as the five bars within 0.1%. The start-up of the bias block alone compares `signoff sim signoff/bias.toml startup --schematic` at the four corners with bias_startup in the second run.

| Figure, schematic / extracted | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| master current on the tester pin (uA) | 4.94 / 4.94 | 4.94 | 5.15 | 3.53 | 5.10
| release supply, slow ramp (V) | 1.356 / 1.357 | 1.270 / 1.273 | 1.529 / 1.531 | 1.447 / 1.449 |
| re-engage supply, slow fall (V) | 1.230 / 1.234 | 1.125 / 1.127 | 1.434 / 1.431 | 1.362 / 1.355 |
| release at 3 sigma of 30 samples (V) | | | 1.553 / 1.557 | |
| start-up, whole IP (us) | 0.56 / 0.38 | 0.37 / 0.25 | 1.96 / 1.48 | 0.51 / 0.42 |
| start-up of the bias block alone (us) | 0.40 / 0.34 | 0.27 / 0.23 | 1.72 / 1.40 | 0.41 / 0.37 |
| supply current (mA) | 1.038 / 1.038 | 1.084 / 1.091 | 0.748 / 0.746 | 1.074 / 1.067 |
| peak over the ramps and the dip (mV) | 12.4 / 12.5 | 1.97 / 2.00 | 5.52 / 14.9 | 11.0 / 22.3 |
| the same, light range, 0.1 nF (mV) | 17.4 / 17.5 | 2.15 / 2.24 | 14.4 / 28.6 | 32.3 / 46.8 |
| unity-gain bandwidth, 1 nF (MHz) | 1.53 / 1.53 | 1.38 / 1.38 | 1.08 / 1.08 | 1.92 / 1.91 |
| IDDQ at 125 C (uA) | 0.190 / 0.190 | 0.19 | 0.21 | 0.21 | 0.21

The bias block moves the master current by less than 1% and the release and re-engage supplies by 7 mV at most. It starts sooner, because its wiring couples the supply ramp into the beta multiplier, which is also why the planted start-up fault is no longer caught. Its one loss is the peak after the dip at ss_cold and ff_cold, where the loss detector sets the hold later (see Peak after the dip into 0.1 nF with the bias block drawn). The test-mode block carries no current in normal mode, and with it extracted the tester-pin current and IDDQ stay within 1% of the schematic, with at most 15 fF of its own wiring on any signal net (copy). In the light range the fall of out below its peak on the 1 ms ramp rose from 6.5 to 10.4 mV at ss_hot with 0.2 V input and from 1.4 to 4.3 mV at tt, which adds to the open row ramp_monotonic_light; its cause was not traced. Besides the figures in the table, the fall of out on wake-up into 0.1 nF moved by up to 1.0 mV (2.47 mV at tt, limit 10 mV), the kick of a range change 20 us after the start at ss_cold fell from 310 to 150 mV and its recovery from 0.65 to 0.44 us, PSRR at ss_cold fell by 1.6 dB to 70.3 dB, the model's gain-margin agreement at ss_cold went from 0.47 to 0.14 dB, and the offset at 3 sigma read 0.96 mV against 1.05 mV. Every other figure of signoff/cesloadbuffer.toml moved by less than 1% or 0.2 mV.

## Results at the four corners

From the CI run at 956abc2 (`.ci/run` on a clean clone with an empty HOME, 3487 s); the rows I_Q and gm3 + gmf2 are read from the run logs of benches/operating_point.sp in signoff/budgets.toml of the same run. Rows marked "extracted" simulate the capacitance-only extractions of the core, the bias block and the test-mode block, with the controller as its gate netlist or under co-simulation. signoff's table marks the rows of benches that simulate the controller's gate netlist "met on the schematic", because it reads the standard cells as schematics; every run's cells.spice holds the three blocks "extracted by Magic". core_pm in signoff/core.toml gives 65.01 degrees, as pm at its worst point (ff_cold, 1.3 nF, 0.6 V). Device figures come from the schematic in signoff/budgets.toml.

| Figure | Source | tt | ss_hot | ss_cold | ff_cold | Plan's budget |
|---|---|---|---|---|---|---|
| ugb, 1 nF (MHz), worst input | extracted | 1.55 | 1.40 | 1.08 | 1.92 | 1.65 tt, 1.2 ss_hot, 2.2 ff_cold |
| pm, 0.7 to 1.3 nF (deg), worst | extracted | 65.4 | 64.9 | 70.7 | 64.6 | 55 tt, 47 ff_cold at 1.3 nF |
| gain margin (dB), worst | extracted | 16.7 | 16.7 | 18.3 | 16.1 | at least 10 |
| settling to 1% (us) | extracted | 0.54 | 0.57 | 0.86 | 0.46 | about 1.5 at ss_cold |
| overshoot, worse step, 0.7 to 1.3 nF (%) | extracted | 6.9 | 4.3 | 0.5 | 7.5 | under 10 |
| noise at 10 kHz, 0.4 V input (nV/rtHz) | extracted | 15.8 | 15.6 | 17.1 | 15.3 | about 15 at 125 C |
| noise at 10 kHz, 0.2 and 0.6 V input (nV/rtHz), worse input | extracted | 16.2 | 16.4 | 17.3 | 15.5 | about 15 at 125 C |
| noise, 10 Hz to 100 kHz (uVrms) | extracted | 4.7 | 4.8 | 5.2 | 4.4 | about 5 |
| start-up, worse ramp (us) | extracted | 0.34 | 0.23 | 1.43 | 0.38 |  |
| start-up of the bias block alone (us), bias.toml | extracted | 0.31 | 0.21 | 1.36 | 0.34 | 20 |
| peak of out leaving IDDQ mode (mV), worst case | extracted | 1.64 | 1.50 | 1.82 | 1.90 | own row, 40 |
| fall of out below its peak leaving IDDQ mode (mV) | extracted | 2.68 | 2.24 | 3.14 | 3.12 | own row, 10 |
| peak of out over the supply ramps and the dip (mV), worst case | extracted | 16.3 | 1.97 | 12.4 | 22.3 | own row, 40 |
| fall of out below its peak over the ramps and the dip (mV) | extracted | 5.66 | 5.18 | 6.45 | 6.12 | own row, 10 |
| release / re-engage supply (V), worse input | extracted | 1.36 / 1.23 | 1.27 / 1.13 | 1.55 / 1.45 | 1.48 / 1.39 | own rows, 1.60 / 1.52 |
| move of out through the droop to 1.55 V (mV) | extracted | 0.12 | 0.03 | 0.14 | 0.28 | own row, 10 |
| tracking error, function bench (mV) | extracted | 0.11 | 0.45 | 0.38 | 0.09 |  |
| master current on the tester pin (uA) | extracted | 4.94 | 5.15 | 3.53 | 5.10 | 5 at tt |
| IDDQ at 125 C (uA) | extracted | 0.19 | 0.21 | 0.21 | 0.21 | 1.5 plus 1 to 2 |
| IDDQ at 125 C, test-mode block alone (uA), testmode.toml | extracted | 0.08 | 0.12 | 0.12 | 0.09 | 5 |
| PSRR at 10 kHz, 0.4 V input (dB) | extracted | 77.4 | 76.1 | 71.2 | 79.1 | stretch, 60 |
| ugb, light range, 0.1 and 0.3 nF (MHz), worst | extracted | 4.02 | 3.61 | 2.85 | 4.98 | 2.7 ss_cold, 3.8 tt, 4.6 ff_cold; own target 2.6 |
| pm, light range, 0.1 and 0.3 nF (deg), worst | extracted | 58.7 | 57.8 | 64.7 | 57.7 | 68 to 74 ss_cold, 62.6 ff_cold at 0.3 nF |
| gain margin, light range (dB), worst | extracted | 12.5 | 12.5 | 13.6 | 11.9 | 17 or more |
| settling to 1%, light range, 0.1 nF (us) | extracted | 0.23 | 0.26 | 0.36 | 0.20 |  |
| peak of out over the ramps and the dip, light range, 0.1 nF (mV) | extracted | 23.2 | 2.30 | 26.2 | 50.7 | own row, 40 (open) |
| fall of out over the ramps and the dip, light range, 0.1 nF (mV) | extracted | 41.0 | 33.3 | 47.8 | 47.2 | own row, 10 (open) |
| fall of out leaving IDDQ mode, light range, 0.1 nF (mV) | extracted | 2.33 | 2.21 | 1.34 | 1.95 | own row, 10 |
| move of out on a range change 1.5 ms after the start (mV) | extracted | 0.83 | 1.40 | 0.66 | 0.94 | own row, 2 |
| I_Q (mA), 0.2 V input | schematic | 0.73 | 0.77 | 0.54 | 0.74 | 0.65 tt, 0.72 ss_hot |
| gm3 + gmf2 (mS), 0.2 V input | schematic | 20.8 | 17.7 | 19.7 | 25.3 | 18.5 ss_hot |
| gm2 / gm4, worst input | schematic | 3.15 | 3.16 | 3.00 | 3.08 | at least 1 |

With mismatch (30 samples at ss_cold) the release is 1.58 V at 3 sigma at the worse input, against 1.60 V. The dip's peak builds up during the supply's 1 us fall, while the chain still carries its current, and lost sets the latch 0.16 us after the supply reaches 1.2 V (a scratch copy of the tt start-up deck of the CI run at c715fe1 with wrdata added, where the peak was 11.6 mV). At ss_hot the amplifier rides through the dip. The light range's rows are read with light_load high. The fall over the ramps in that range and the peak after the dip at ff_cold are its open rows (see Fall of out after a 1 us supply ramp into 0.1 nF, and Peak after the dip into 0.1 nF with the bias block drawn).

The supply current is 1.04 mA at tt (budget 0.86 mA, limit 1.2 mA), higher than planned because the input pair runs at 90 uA and I_Q at 0.73 mA. The offset is 0.94 mV at 3 sigma over 30 mismatch samples at each of 0.2, 0.4 and 0.6 V on the extracted blocks (budget 2.5 mV, limit 6 mV), and was 0.96 mV with the input pair at 0.25 um. It read 1.05 mV with the bias and test-mode blocks as schematics, 0.90 mV before Cm1's switch and keeper were added, and 1.17 mV before the hold devices. The matched devices did not change, so the moves are taken to come from the samples that the fixed seeds draw for a netlist with more devices; this was not checked further. IDDQ at 125 C is 0.19 to 0.21 uA over the four process corners with the out hold, the v2 diode and the hold latch (0.15 to 0.18 uA before them and 0.13 to 0.15 uA before the first hold devices), far under the plan's 1.5 uA plus 1 to 2 uA. It was 0.02 to 0.05 uA with the core's schematic, and the extraction's larger drain and tap areas leak more. The kit's cell netlists carry no junction areas and leak several times less than the cells' Liberty states, so the logic's part of this figure is low against silicon and is rechecked once the controller is placed.

## Offset without mismatch and pair headroom

The row offset_systematic runs the offset bench without mismatch at every corner on the extracted core, and pair_headroom reads the pair's margin on the schematic. The table holds their figures from the CI run at 956abc2.

| Corner | Offset at 0.2 V (mV) | Offset at 0.6 V (mV) | Pair margin at 0.2 V (V) |
|---|---|---|---|
| tt | -0.09 | -0.04 | 0.29 |
| ss_hot (125 C) | -0.27 | -0.15 | 0.12 |
| ss_cold | 0.34 | 0.36 | 0.40 |
| ff_cold | 0.02 | 0.05 | 0.43 |

The tightest pair margin is 0.12 V at ss_hot with the input at 0.2 V.

## Test program

cesloadbuffer/tester.py runs the normal, IDDQ and bias modes on the schematic netlists with the controller's gate netlist, as README.md describes. Every mode was entered and every figure read with R and C typical at tt at 27 and 125 C, at ss with 1.62 V at -40 and 125 C, and at ff with 1.98 V at -40, 27 and 125 C and with 1.62 V at 125 C (`python3 -m cesloadbuffer.tester` at 07757f4 on 2026-12-24, with the hold devices). Over these runs the tracking error stays under 1.1 mV (1.02 mV at ff, 1.62 V, 125 C, 0.2 V input), IDDQ under 0.1 uA (0.095 uA at ff, 1.98 V, 125 C) and the tester-pin current in bias mode between 4.1 and 6.0 uA.

The supply current in normal mode is above the 1.2 mA limit at 125 C. The kit's process corners leave res_high_po at its nominal value, so the master current, which is PTAT over R, rises by 20% from 27 to 125 C, and I_Q and every other branch follow it. In the table the master current and I_Q come from the bias_check and operating_point benches on the schematic with R and C typical (each run through cesloadbuffer.sim.run_bench at d78daf8 on 2026-12-24), and the supply current comes from the test program's runs above, all with the input at 0.4 V.

| Condition | Master current (uA) | I_Q (mA) | Supply current (mA) |
|---|---|---|---|
| tt, 27 C, 1.8 V | 4.97 | 0.77 | 1.038 |
| ss, -40 C, 1.62 V | 4.23 | 0.66 | 0.880 |
| ff, -40 C, 1.98 V | 4.28 | 0.65 | 0.882 |
| ff, 27 C, 1.98 V | 4.96 | 0.76 | 1.034 |
| ff, 125 C, 1.62 V | 5.76 | 0.89 | 1.198 |
| ff, 125 C, 1.98 V | 5.93 | 0.92 | 1.247 |
| tt, 125 C, 1.8 V | 5.96 | 0.93 | 1.256 |
| ss, 125 C, 1.62 V | 5.98 | 0.94 | 1.265 |

The specification binds the supply current at the typical corner only, and the supply_current row of signoff/cesloadbuffer.limits.toml is judged at tt, so no cell was changed. The test program therefore judges the supply current against 1.2 mA at tt, 27 C and 1.8 V alone, and prints it as not judged at any other condition. For the datasheet to give 1.2 mA over temperature, the master current needs a smaller rise with temperature, or I_Q must fall by about 6%. gm3 + gmf2 at ss_hot has about 8% of margin for that (17.6 mS against 16.3 mS).

## Behavioural model

The model is the equivalent circuit of Fig. 4(b) of the DFCFC paper with the parts that the core shows between 1 and 30 MHz added: the stage-1 mirror's pole, the pair's tail pole, a branch at v2 through the gate of the sink M24, and the resistance of Cm1b's switch in series with Cm1. The model bench takes every element from admittances measured on the core at its closed-loop operating point, in the same run as the transistors' loop gain and noise, so the model follows the circuit at each corner without typed-in constants. It characterises the normal range (light_load = 0) with 1 nF and the light range (light_load = 1, Cm1a alone) with 0.1 nF, and each range gets a model card of its own.

| Elements | Read from | Frequency |
|---|---|---|
| gm1, f_mirror, c_tail | the first stage's transfer from inn, the input that the loop drives | 1 kHz and 10 MHz |
| g_sink, c_sink | the rise of v2's conductance | 10 and 31.6 MHz |
| cm1, r_cm1 | the impedance from v1 to out | 1 and 10 MHz |
| sv_white, sv_flicker, flicker_exponent | a least-squares fit of white plus flicker noise with its exponent | 10 Hz to 30 kHz |

The figures below come from the core's schematic, run while the core was being redrawn: `signoff sim signoff/cesloadbuffer.toml model --corner tt,ss_hot,ss_cold,ff_cold -j 2 --schematic` at 56f80e2, the characterisation that `make sweeps SWEEP_FLAGS=--schematic` ran (build/sweeps/characterise.log). The input is at 0.4 V. The model's rows on the extracted core, at every corner, are in the README's results table from the CI run that it names.

| Corner | UGB at 1 nF, model / transistors (MHz) | PM, model / transistors (deg) | GM, model / transistors (dB) | UGB at 0.1 nF, light range, model / transistors (MHz) | Noise at 10 kHz, model / transistors (nV/rtHz) | Noise at 100 kHz, model / transistors (nV/rtHz) |
|---|---|---|---|---|---|---|
| tt | 1.670 / 1.674 | 68.6 / 69.1 | 19.00 / 18.86 | 4.356 / 4.423 | 16.47 / 16.41 | 10.43 / 12.03 |
| ss_hot | 1.502 / 1.509 | 67.9 / 68.6 | 19.52 / 19.23 | 3.873 / 3.963 | 16.17 / 16.09 | 11.41 / 13.99 |
| ss_cold | 1.189 / 1.189 | 73.4 / 73.8 | 20.95 / 20.91 | 3.155 / 3.188 | 17.40 / 17.30 | 10.97 / 13.99 |
| ff_cold | 2.091 / 2.095 | 67.7 / 68.0 | 18.16 / 18.10 | 5.477 / 5.533 | 16.35 / 16.32 | 9.24 / 10.08 |

The rows of the project's own hold at every corner: the phase margin differs by 0.35 to 0.78 degrees (model_pm_agreement, at most 3), the gain margin by 0.04 to 0.29 dB (model_gm_agreement, at most 1.5), and the light range's unity-gain frequency by 1.0 to 2.3% (model_agreement_light, at most 15). In the light range the model's phase margin reads 0.34 to 0.63 degrees and its gain margin 0.08 to 0.63 dB below the transistors'.

At 100 kHz, above the fit band, the model's noise reads 8 to 22% below the transistors' in the normal range and within 4% in the light range. The model holds only the input's noise source. The transistors' input-referred noise rises above 30 kHz with the later stages' noise, which the first stage's falling gain gm1/(2πf·Cm1) divides, and with Cm1a alone that gain is 2.7 times higher. No row is set on it, because the model has no noise source of the later stages to close the gap with. At 10 Hz, 1 kHz, 10 kHz and 30 kHz the model is within 1.2% of the transistors, and from 10 Hz to 100 kHz the bench's records integrate to 1 to 4.5% below them (4.56 to 4.93 against 4.61 to 5.16 uVrms).

Removing the DFC block's coupling shows what it does here. With Cm2 returned to vss in the schematic and the layout alike (the fault's run in the CI run at 1e79132, faults/dfc_cm2_to_vss), the transistors' phase margin at tt rose from 68.6 to 81.5 degrees, but their gain margin fell from 17.3 to 7.2 dB and the model's from 20.3 to 6.9 dB, because the second stage's complex pole lost its damping and peaked above the crossover. Over the four corners the model's gain margin read 6.4 to 8.8 dB and the transistors' 6.8 to 9.0 dB. The planted model fault (tests/faults/dfc_cm2_to_vss.patch) is therefore caught by the model's gain margin (the row model_gain_margin, at least 10 dB), not by its phase margin. With the present model, the fault applied to a scratch copy and the model bench run on the schematic at the four corners, the model's gain margin read 6.7 to 9.5 dB and the transistors' 5.8 to 8.4 dB.

### Gain margin above the transistors'
At d96e1a8 the model's gain margin at 1 nF read 0.9 to 2.2 dB above the transistors' (20.53 against 18.86 dB at tt, 20.12 against 19.23 at ss_hot, 22.61 against 20.91 at ss_cold, 20.28 against 18.10 at ff_cold), while the unity-gain frequency agreed within 0.7% and the phase margin within 0.9 degrees (`signoff sim signoff/cesloadbuffer.toml model --corner tt,ss_hot,ss_cold,ff_cold -j 2 --schematic`). v2's conductance does rise above 1 MHz, from 14.8 to 22 uS at 10 MHz on the schematic, because M24's gate-drain capacitance couples v2 onto its gate diode (a pole near 23 MHz). That branch is now in the model (g_sink, c_sink), but it raises the model's gain margin by another 0.1 dB at 1 nF and 0.4 to 0.5 dB at 0.1 nF, so it was not the cause.

A scratch solve of the loop from the core's admittances between v1, v2, d4 and out (swept at 10 points a decade to 100 MHz at the four corners) reproduced the transistors' margins within 0.1 degrees and 0.05 dB in both ranges when the first stage was driven from inn, as the loop drives it. Putting the model's elements back one at a time showed the first stage's transfer as the cause. From inn the first stage lags 28 degrees at 10 MHz and 43 degrees at 31.6 MHz, where the mirror's doublet gives 19.5 and 11.5, because the pair's common source holds still while the inputs' common mode moves. Above that tail pole the inn side carries the signal, and all of it passes the mirror's pole. The column driven from inp, which the mirror's pole was fitted from, carries feedthrough onto v1 above 30 MHz that the loop does not see.

The first stage now has a tail node with its capacitance (c_tail, 9.0 to 9.3 pF), and the mirror's and the tail's poles are solved from the complex transfer from inn at 10 MHz. Cm1 carries its switch's resistance (r_cm1, 9 to 26 Ohm in the normal range and zero in the light range), without which the model's phase margin reads 0.4 to 1.2 degrees and its gain margin 0.5 to 1.4 dB lower. The margins now agree as given above.

### Operating point of the model bench on the schematic
With the hold latch and the Cm1 switch in the schematic, ngspice's DC solution of benches/model_core.sp failed at every corner. At tt the transient fallback left out at 1.8 mV with v2 at 0.36 V and 25 mA in M3, and the bench stopped on a first-stage phase of +7.3 degrees; at ss_hot and ss_cold the fallback failed too. The fallback cannot move a node that a 1 F port holds, so the loop never closed, and node sets on out and inn, or on v1 and v2 as well, failed at ss_cold. benches/model_op.sp now settles the closed loop without the ports in a 120 us transient, and its node voltages are the core deck's node set. The core deck then reaches its DC solution directly at every corner and in both ranges, and the bench refuses a log with a transient fallback, or with out more than 10 mV from inp.

### Flicker exponent of the input noise
The noise fit of white plus 1/f read 14 to 16% high at 10 Hz and 11 to 12% low at 1 kHz at the four corners, because the kit's flicker noise falls as f^-0.87 in power. The fit now takes the exponent that leaves the smallest residual (0.86 to 0.87), and the model agrees within 1.2% at 10 Hz, 1 kHz, 10 kHz and 30 kHz. The 1/f fit had read 10% and 24% high at 100 kHz at tt and ff_cold and within 2% at ss_hot and ss_cold, because its high white level stood in for the later stages' noise.

## Wake-up and power-up

The core is held at its operating point, with out at vss, until the supply and the bias can carry it, and is then released in one step. The bias block's ready detector and hold latch drive the hold.

| Signal | Source | Held state | Released |
|---|---|---|---|
| ncore (M24's gate) | bias block, diode XM27 fed by a pbias unit | held at vss by XM28 until bias_up | equal to nbias, 5 uA a unit |
| bias_ok_b, bias_ok | bias block, hold latch set by pd, by bias_up falling or by lost, cleared by ok_int | bias_ok_b high | bias_ok_b falls in about 15 ns at tt (scratch dip run) |
| out | XMH, 600/0.35 NMOS to Mf's return | at vss, 4.3 mV at most while the hold is fully on | out free |
| v1 | M16 and M17 join it to the mirror's gate nm | the tail's current in the mirror sets v1 at the mirror's gate voltage, which is M21's operating point | v1 free |
| d4, g42 | M45, and M43 with M44, join them to v1 | Cm2 and C41 charged to their operating voltages | DFC filter free |
| v2 | XM26 joins it to the diode XM27, a sixth of M3 | one gate-source voltage of M3 below vdd at six times M24's current, its operating point | only XM26's drain stays on v2 |

The detector compares the current of a copy chain against a sixth of a pbias unit (XM15, 5/1.5) and a weak pull-up. The chain is a copy of the tail (XM11), an input device of the pair's length near its current density whose gate is at nbias, which stands for the highest input of 0.6 V (XM12), and a copy of the v1 switch at 5.6 times its density (XM25). Its current therefore stays low until the supply carries the pair at 0.6 V input and closes the v1 switch. ready_b has 2.5 pF to vdd, so it rises with the supply and, on the 1 us ramp, falls in 1.8 us at tt and 2.9 us at ss_cold once the chain carries its current. ok_int follows bias_up by 0.39 and 0.34 us there. Once ready, XM30 adds a second copy of the chain's current (XM29) to ready_b's sink, so the detector holds until the chain's current falls to about half. That gives about 0.1 V of hysteresis between the release and the re-engage supply. bias_up leads ok_int on ready_b's fall, so M24 runs before the latch releases the core.

The latch is set by pd, by bias_up falling and by lost, and only ok_int clears it. XC2 (3.2 pF to vdd, against about 2.2 pF of hold gates) makes bias_ok_b rise with the supply, so the latch starts set at power-up. lost is a second comparison of the chain's current against a twelfth of a pbias unit with no capacitor of its own, so it sets the latch within about 0.2 us at tt when a brown-out takes the bias's current away. ready_b would take about 3 us there (see Brown-out before the hold re-engaged).

While held, M3 carries six times M24's current into XMH, so out is held against at most 0.84 mA (ss_hot, 1 ms ramp) and stays at 4.3 mV or less while bias_ok_b is above 90% of the supply. These two figures are from scratch copies of the schematic start-up runs of `signoff sim signoff/cesloadbuffer.toml startup --schematic` at the four corners on 2026-12-25, with XMH's drain current saved. The start-up bench prints the supply current and out while the hold is fully on for every run (held_idd_peak_ma, held_out_peak_mv), and the supply current bounds the hold's own current.

The release and re-engage supplies at each corner, and the figures of the dip and the droop, are in doc/datasheet.md (Power-up, brown-out and droop), from the CI run that its table names. The plot below shows the 1 us supply ramp at ss_cold on the schematic, before the out hold (the hold of the design before, with the v2 clamp M25) and after it, from `python3 scripts/ramp_plot.py BEFORE AFTER doc/plots/ss_cold_ramp.png` on the start-up run folders of `signoff sim signoff/cesloadbuffer.toml startup --corner ss_cold --schematic` at ec79431 and at the present design. Before the hold, out steps to about 120 mV and falls back to vss before the release. After it, out stays at vss until the release at about 5.5 us and then rises to inp once. bias_ok rises to about 0.6 V for a few hundred ns near 0.7 V of supply in both designs, where no device conducts enough to move out.

![1 us supply ramp at ss_cold, before and after the out hold](plots/ss_cold_ramp.png)

## Light-load range

light_load high opens Cm1b and leaves Cm1a between v1 and out, so the crossover moves to gm1/(2π·Cm1a) for loads of 0.1 to 0.3 nF. Cm1 is cut as two 96 x 70 um units for Cm1a (27 pF) and two 96 x 122.5 um units for Cm1b (47 pF), one of each per column of the 2 x 2 footprint, so the normal range keeps its 74 pF. The plan's 30 pF for Cm1a gave 2.79 MHz at ss_cold on the schematic (`signoff sim signoff/cesloadbuffer.toml stability --schematic --at light_load=1 --at cload=0.1n,0.3n` at the four corners on 2026-12-25). In the drawn core, extraction adds 2.24 pF of wiring capacitance from v1 to out beside the MIM units, the met5 shield's part over Cm1a included, and the kit notes' 0.09 fF/um² of fringe adds about 1.2 pF across the Cm1a units. Scaled by Cm1a, 30 pF would then leave about 2.5 MHz at ss_cold. With 27 pF the same runs gave 3.09 to 5.53 MHz and 58.9 to 72.9 degrees over the corners, both input levels and both loads, and a gain margin of 13.2 dB or more. On the extracted core, in the CI run at 362c69f, the light range gives 2.86 MHz at least (ss_cold, 0.3 nF, 0.6 V), 2.87 MHz at 0.1 nF against the 2.6 MHz target, 57.9 degrees at least (ss_hot, 0.3 nF) and 12.2 dB of gain margin at least (ff_cold, 0.3 nF). The shield over Cm1b is joined to cm1b, so its coupling follows Cm1b out of the loop in the light range.

The switch XMS is a 30/0.15 low-threshold NMOS (nfet_01v8_lvt) from Cm1b's bottom plate to out, driven by an inverter from light_load. Its resistance is about 100 Ohm at ss_hot and 60 Ohm at ss_cold with out at 0.6 V, and about 25 Ohm at ff_cold (scratch single-device runs), so the zero with Cm1b lies above 30 MHz. No current flows through it, so its length is the minimum. A standard-threshold switch of the same size was drawn first (see Dip peak with a standard-threshold switch).

The open plate floats in the light range. At a release in that range it follows v1, about 0.5 V above out at tt, and a switch closing on it would move its charge onto v1. The keeper, twelve 0.42/8 NMOS devices in series with their gates at vdd, pulls the plate to out with 0.6 to 4.5 MOhm (scratch runs at the corners, out at 0.2 and 0.6 V). That puts the doublet with Cm1b at 0.8 to 6 kHz, well below the crossover. benches/mode_change.sp sets the plate by .ic at 0 V and at out + 0.15 V and changes light_load with out at 0.4 and 0.6 V into 0.3 nF:

| Case | Worst move of out | Worst recovery to 1% |
|---|---|---|
| light to normal 20 us after the start, plate at 0 V or out + 0.15 V | 259 mV (ss_hot, 0.6 V) | 0.50 us (ss_cold) |
| light to normal 1.5 ms after the start | 0.97 mV (ss_hot, 0.6 V) | out stays within 1% |
| normal to light 20 us after the start | 0.91 mV (ff_cold, 0.4 V) | out stays within 1% |

These figures are from `signoff sim signoff/cesloadbuffer.toml mode_change --schematic` at the four corners on 2026-12-25. On the extracted core, in the CI run at 362c69f, the late change moved out by 1.40 mV at most and the early one by 334 mV (both ss_hot), and out recovered to 1% within 0.65 us (ss_cold). By 1.5 ms the keeper has brought the plate within 1.5 mV of out at every corner on the schematic, and within 2.0 mV on the extracted core (ss_hot, 0.6 V). light_load may therefore change at any time in IDDQ mode or before power-up, and in normal mode once 1.5 ms have passed since the core was released. doc/datasheet.md states that rule.

## Design failures

### Input noise five times the limit
The first cut built the stage-1 mirror from three 2.5/1 fingers, the unit of M21 and Mf. The noise bench gave 117 nV/rtHz at 10 kHz at tt. The mirror's flicker noise was the cause: making the mirror 16 times larger in area alone brought the figure to 34 nV/rtHz. Once the mirror was quiet, the pair's and the mirror's thermal noise at 15 uA a side left about 17 nV/rtHz, too close to the 20 nV/rtHz limit at the cold corner. The fix has two parts. The mirror is now 90/8 on each side (720 um²), and the tail runs at 90 uA, so gm1 is three times larger and Cm1 grew from 24 pF to 74 pF to keep the crossover. The steps below were each a run of the noise and stability decks at the four corners on a scratch copy of the netlist with the change made:

| Attempt | Change | Noise at 10 kHz, worst corner |
|---|---|---|
| 1 | mirror 7.5/1, tail 30 uA, Cm1 24 pF | 117 nV/rtHz (tt) |
| 2 | mirror 30/4 | 40.3 nV/rtHz (ss_cold) |
| 3 | mirror 60/8, tail 60 uA, Cm1 49 pF | 20.1 nV/rtHz (ss_cold) |
| 4 | mirror 90/8, tail 90 uA, Cm1 74 pF | 17.2 nV/rtHz (ss_cold) |

A larger mirror lowers its pole and zero. With 90/8 the smallest phase margin is still 62.8 degrees, so the doublet costs less than the plan's 6 to 8 degrees. In the same scratch runs a 12 mm pair gave 1 to 2 nV/rtHz less at about five degrees of phase margin, and was not taken.

### Output-stage transconductance below 16.3 mS at ss_hot
With 130 Mf fingers the stability bench gave I_Q of 0.64 mA at ss_hot with the output at 0.2 V, and gm3 + gmf2 came to 14.8 mS. DIBL in Mf at VDS = 0.2 V lowers I_Q by about 9% against the 0.6 V input. Mf then got 156 fingers of 2.5/1, which gave 16.8 mS there and 0.99 mA of supply current at tt. Before the core was drawn, Mf took M21's 2.625/1 unit (L-2), and the CI run at 1e79132 gives 17.6 mS there (signoff/budgets.toml) and 1.04 mA at tt.

### Systematic offset after the mirror change
With the mirror at L = 8 and M21 at L = 1, v1 no longer equals the mirror gate, and the systematic offset spread from -0.14 mV to +0.52 mV over the corners. M21 at W = 21 instead of 20 centres it to -0.32 to +0.40 mV, inside the plan's 0.5 mV, with Mf widened with it to hold I_Q.

### Systematic offset at the hot crossings
`make crossings` (doc/crossings.md) found the project's own offset_systematic row missed at two crossings with the input at 0.2 V: -1.06 mV at ff, 1.62 V, 125 C and -0.86 mV at ss, 1.62 V, 125 C with R and C low. Every other block row held there. The crossings now also run ff at 125 C with R and C low, at 1.62 V and at 1.98 V, where the same cause gives -1.58 and -1.36 mV (the crossings run at 2adcf81 after the hold devices were added, which moved none of these figures by more than 0.01 mV). An operating-point run at each crossing (a scratch copy of benches/operating_point.sp that also prints v1, the mirror gate and the stage-1 conductances, through `signoff sim` on the crossing corners) gave the cause:

| Corner, 0.2 V input | v1 minus mirror gate (mV) | Pair margin (V) | Pair gds, one side (uS) | Offset (mV) |
|---|---|---|---|---|
| tt | -2.8 | 0.27 | 34 | -0.12 |
| ss_hot | -7.9 | 0.10 | 34 | -0.33 |
| ss, 1.62 V, -40 C, R and C low | +6.4 | 0.37 | 31 | +0.23 |
| ff, 1.62 V, 125 C | -16.3 | 0.07 | 57 | -1.06 |
| ss, 1.62 V, 125 C, R and C low | -17.8 | 0.07 | 51 | -0.86 |

Two effects add up. The gap between v1 and the mirror gate grows with temperature, because the 90/8 mirror and M21 (1 um) have different threshold and mobility drifts, and M21's width only centres the gap over the locked corners. At the hot, low-supply crossings the pair is left with 0.07 V above saturation at 0.2 V input, so its output conductance rises by two thirds and the first stage's gain falls. The offset is the gap divided by that gain. Both remedies change matched devices that are now drawn (a wider mirror with less gate voltage for the pair's headroom, or M21 at the mirror's length, which breaks its match to Mf), so the case is listed in signoff/pending. Mismatch was not run at the crossings. The random part is 0.95 mV at 3 sigma at tt, so with this systematic part the sum is still far under the specification's 6 mV.

Three changes to the schematic were then tried against this cause. Each was run with `signoff sim build/attempts/offset.toml offset --schematic --samples 0 -j 3`, a scratch configuration with the core as schematic (the library of signoff/budgets.toml), the four locked corners, the two crossings, the offset bench and the offset_systematic row at 0.2 and 0.6 V. That run also shows that ff, 1.62 V, 125 C misses at 0.6 V input (-0.60 mV), which doc/crossings.md does not list because it prints only the worst point. The first-stage gain explains every baseline figure. The offset is the gap times (gds11 + gds15) / gm11, which gives -16.3 mV x 57.9 uS / 937 uS = -1.01 mV against -1.06 mV at ff, 1.62 V, 125 C, and -0.12 mV at tt. The other figures come from `signoff sim signoff/budgets.toml operating_point --corner ss_hot` (gm3 + gmf2 and the pair margin), `signoff sim signoff/cesloadbuffer.toml noise --schematic --corner ss_cold,ss_hot`, `signoff sim signoff/cesloadbuffer.toml current --schematic --corner tt` and `signoff sim signoff/cesloadbuffer.toml stability --schematic --corner ff_cold --at cload=1.3n --at vcm=0.2,0.6`, all on the schematic.

| Figure | Baseline | 1: M21 as mirror unit | 2: wider mirror | 3: longer pair |
|---|---|---|---|---|
| offset at ff, 1.62 V, 125 C, 0.2 / 0.6 V (mV) | -1.056 / -0.599 | +0.152 / +0.144 | -0.275 / -0.158 | -0.187 / -0.116 |
| offset at ss, 1.62 V, 125 C, R and C low, 0.2 / 0.6 V (mV) | -0.862 / -0.463 | +0.206 / +0.162 | -0.184 / -0.100 | -0.263 / -0.143 |
| worst offset at the locked corners (mV) | +0.393 (ss_cold) | +0.170 (ss_hot) | +0.496 (ss_cold) | +0.139 (ss_cold) |
| gm3 + gmf2 at ss_hot, 0.2 V (mS) | 17.62 | 18.02 | 20.19 | 17.62 |
| gm2 / gm4 at ss_hot, worst | 3.17 | 2.30 | 3.92 | 3.17 |
| pair margin at ss_hot, 0.2 V (V) | 0.097 | 0.094 | 0.163 | 0.178 |
| noise at 10 kHz, ss_cold / ss_hot (nV/rtHz) | 17.13 / 15.67 | 17.76 / 17.01 | 15.88 / 14.96 | 15.24 / 13.63 |
| supply current at tt (mA) | 1.029 | 1.030 | 1.029 | 1.029 |
| pm at ff_cold, 1.3 nF, worst (deg) | 63.78 | 59.14 | 64.15 | 57.67 |
| gain margin at ff_cold, 1.3 nF, worst (dB) | 16.72 | 14.79 | 17.09 | 13.42 |

In attempt 1, M21 became nine of the mirror's own 9/8 fingers (W = 81, L = 8). At 40.9 uA in nine fingers against 44.3 uA in ten, M21 runs within 3% of the mirror's current density, so v1 was expected within about 1 mV of the mirror gate at every temperature, and the offset under 0.2 mV. The drift then moves into I_Q, because Mf at L = 1 now copies a gate voltage set by an L = 8 device. With gmf2 / I_Q of about 14 per volt, the old gap predicted I_Q 4% high at tt, about 25% high at the hot crossings and 15% low at ss_cold. With Mf unchanged I_Q read 0.785 mA at tt, so Mf drops from 156 to 145 fingers. The gap now lies between +1.5 and +5.6 mV at all six corners, and the worst offset is +0.206 mV (ss, 1.62 V, 125 C, R and C low). I_Q is 0.73 mA at tt, 0.42 mA at ss_cold and 1.18 mA at the hot crossing with low R and C. gm2 falls by a quarter, because M21 at L = 8 runs nearer strong inversion, and that costs 4.6 degrees of margin at ff_cold. The whole stability bench at the four locked corners (`signoff sim signoff/cesloadbuffer.toml stability --schematic -j 3`) gives ugb of at least 1.15 MHz (ss_cold, 1 nF), pm of at least 59.1 degrees and gain margin of at least 14.8 dB. The settling bench at ff_cold and ss_cold gives 0.73 us and 4.6% overshoot. This attempt meets every figure in the table, but it is not taken. Mf's current is then no longer a ratio of matched units, against the plan's match of M21 and Mf, and I_Q spreads from 0.42 to 1.18 mA over the ranges, so the supply current at 125 C, already above 1.2 mA, rises further. In the drawn core M21 would leave Mf's first row, Mf would lose 11 fingers, and M21 would need a block of nine 9/8 fingers near the mirror.

In attempt 2, the mirror became twenty 9/8 fingers on each side (180/8). At half its current density the mirror gate falls by about 30 mV, which was expected to raise the pair margin at the hot crossings from 0.07 to about 0.13 V and to make the mirror's gate voltage drift more like M21's. M21 and Mf were doubled to keep v1 at the lower gate voltage. A first run with M21 at 16 fingers and Mf at 312 fixed both crossings but gave +0.60 mV at ss_cold, so M21 took 17 fingers, 4.4 mV lower by its gm / I_D of 13.8 per volt, and Mf 332 fingers to hold the ratio of 19.5. The crossings then read -0.275 and -0.184 mV, but ss_cold reads +0.496 mV, which leaves no margin. Noise and margins improve, but the mirror and Mf double in area. This attempt is not taken.

In attempt 3, each pair device went from W = 1500, L = 0.25 to W = 3000, L = 0.5, at the same W / L. The gap does not change, but at L = 0.25 the pair's output conductance dominates the first-stage load, so longer devices were expected to cut gds11 to a third or less and the offset with it. gds11 at ff, 1.62 V, 125 C and 0.2 V fell from 56.7 to 10.3 uS, and the worst offset is -0.263 mV. The pair's gate area grows fourfold and its source rises, so the tail's margin at ss_cold with 0.6 V input falls from 0.079 to 0.016 V and the gain margin at ff_cold falls by 3.3 dB. A pair of W = 2100, L = 0.35 reached only -0.455 mV at the hot crossing with low R and C. This attempt is not taken, because the tail is then at the edge of saturation and the pair, the largest block, would need a new floorplan.

Each of the three attempts meets the offset at the crossings only by giving up another budget that the drawn design holds: the match of M21 and Mf and a steady I_Q (attempt 1), the offset's margin at ss_cold (attempt 2), or the tail's saturation (attempt 3). The drawn core therefore keeps its devices, the crossings stay at -1.06 and -0.86 mV, and the case stays in signoff/pending with these records. Attempt 1 is the nearest to a product change, and it would need M21 redrawn near the mirror and the supply current's temperature rise taken up first. The longer input pair of the next note raised the first stage's gain at these crossings, and the crossings run at e09b8a4 gives -1.04 mV at ff, 1.62 V, 125 C with R and C low, -0.94 and -0.72 mV at the two other fast, hot crossings and -0.69 mV at ss, 1.62 V, 125 C with R and C low, still outside the row.

### Input noise at the fast, hot, low-supply crossing
With the input at 0.2 V, the noise bench gave 20.7 nV/rtHz at 10 kHz at ff, 1.62 V, 125 C with R and C low, on the extracted blocks and on the schematic alike (16.0 at 0.6 V). The noise bench had run at 0.4 V input and at the locked corners only, so no row saw it. The rows noise_inputs and noise_hot_low_supply now run it at 0.2 and 0.6 V, at every corner and at that crossing.

The cause was the input pair's headroom. Its source sat at 0.82 V over a mirror gate of 0.70 V, so each L = 0.25 um device had 0.12 to 0.14 V across it and was 0.05 to 0.08 V above saturation (pair_margin_v). Its output conductance rose to 71 uS a side, and the first stage's gain, gm1 / (gds11 + gds15), fell to 15 against 25 at 0.6 V. The noise of M24's bias and of the gain stage, which the first stage's gain divides, then rose from 8.8 and 4.2 to 14.9 and 6.8 nV/rtHz.

Six changes were run on scratch copies of the schematic on 2026-12-25 and 2026-12-26, each through `signoff sim` with a scratch configuration that holds the locked corners and the crossing (named x below), on the noise, stability, offset, operating-point, supply and start-up benches. "Copy" means that XM12, the pair's copy in the ready detector, took the pair's length.

| Figure (schematic) | As drawn, L 0.25 | L 0.3 | L 0.3 and copy | L 0.35, W 2100 | Mirror 180/8, M21 18 and Mf 351 fingers | L 0.28 and copy | L 0.27 and copy (taken) |
|---|---|---|---|---|---|---|---|
| noise at x, 0.2 V (nV/rtHz) | 20.69 | 15.12 | 15.12 | 13.80 | 15.93 | 15.97 | 16.75 |
| first-stage gain at x, 0.2 V | 15.3 | 29.8 | 29.8 | 37.7 | 18.6 | 25.4 | 22.6 |
| pair margin at x, 0.2 V (V) | 0.053 | 0.104 | 0.104 | 0.122 | 0.127 | 0.087 | 0.077 |
| tail margin at ss_cold, 0.6 V (V) | 0.079 | 0.046 | 0.046 | 0.038 | 0.080 | 0.057 | 0.063 |
| offset without mismatch at x, 0.2 V (mV) | -1.59 | -0.77 | | -0.60 | -0.71 | -0.92 | -1.04 |
| gain margin, light range, 0.3 nF, ff_cold (dB) | 13.20 | 12.53 | | 11.44 | 14.67 | 12.61 | 12.72 |
| release supply at ss_cold (V) | 1.529 | 1.529 | 1.573 | | 1.529 | 1.558 | 1.550 |
| peak after the dip, light range, ff_cold (mV) | 29.5 | 37.4 | 24.2 | | 36.9 | 25.0 | 25.7 |
| largest fall, light range (mV) | 39.9 | 43.3 | 43.1 | | 39.0 | 41.8 | 41.1 |

A longer pair raises its source more at 125 C than at -40 C (48 against 33 mV from L = 0.25 to 0.3 um in an ngspice operating point of one pair device at each corner's current, 2026-12-25), so it gains headroom at the low input for less than it takes from the tail at the high input. Alone it leaves the ready detector's copy at the old length, and the release then comes while the longer pair is still short of supply. The peak after the dip into 0.1 nF rose by a quarter, against a listed miss, so the copy must follow the pair. The copy at 0.3 um puts the release at 1.573 V at ss_cold, and with the 26 mV at 3 sigma that 30 mismatch samples gave at ss_cold for the pair and copy at 0.28 um (sigma 8.6 mV, schematic) that reaches the 1.60 V row. Pulling it back with XM15 at L = 1.8 um, in one more scratch run, let the 1 ms ramp at ss_hot fall 24.3 mV against the 10 mV row. The pair at 0.35 um takes the light range's gain margin at ff_cold from 13.2 to 11.4 dB on the schematic, and the extracted core reads about 1 dB lower, against the 10 dB row. The wider mirror lowers the mirror gate instead and leaves the high input alone, but v1 then sits 50 mV lower and the same dip peak rose by a quarter.

The pair and its copy at 0.28 um were drawn first. In the specification phase of a clean-clone CI run at 8a64db2, stopped during the planted faults, every row that had held still held, with 15.98 nV/rtHz at x, but the peak after the dip into 0.1 nF at ff_cold rose from 46.8 to 51.6 mV, over a tenth above that listed miss. On the extracted blocks the longer pair loses the loop at a higher supply as the supply falls, and out starts to rise about 0.1 us earlier, while lost sets the hold only 0.08 us earlier (a scratch deck of the start-up bench's dip at 0.6 V input, with out, vdd, bias_ok_b, v1 and v2 written out, at ff_cold). On the schematic the earlier hold wins, which is why the table above shows the peak lower. That drawing was left out. Shorter pairs with their copies, drawn and run through `signoff sim signoff/cesloadbuffer.toml` on scratch copies on 2026-12-26 (noise bench, and the dip deck above), give on the extracted blocks:

| Pair and copy length (um) | 0.25 | 0.26 | 0.27 | 0.28 |
|---|---|---|---|---|
| noise at x, 0.2 V (nV/rtHz) | 20.72 | 18.09 | 16.78 | 15.98 |
| peak after the dip, light range, ff_cold, 0.6 V (mV) | 46.84 | 49.16 | 50.75 | 51.56 |

The pair and its copy are therefore 0.27 um long, which keeps the peak within a tenth of its listed miss. The release at ss_cold rises by 21 mV on the schematic. The pair's 30 fingers grow the pair by 2.4 um (3.7 um at 0.28 um). With the groups in place, the first extraction at 0.28 um found vdd shorted to bias_ok_b, because bias_ok_b's drop at x = 101.5 um then lay inside the pair's n-tap ring, so every group right of the pair and the tracks of the channel beside it moved 4 um to the right, and the core is 393.0 x 205.5 um (80,762 um², 1% over the plan's 0.08 mm²). The supply rejection at 0.6 V input is least at ss, 1.62 V, -40 C with R and C low, where the tail has the least voltage across it, and reads 60.2 dB there (59.6 dB with the pair at 0.25 um, schematic).

### IDDQ mode not entered at 1.8 and 1.98 V
The iddq deck first clocked its frame with 5 ns edges. At tt and ff_cold (125 C) the shift register lost every bit that fell, and pd never rose, while the co-simulated RTL and the 1.62 V corners were correct. The same deck with a 50 ps time step limit entered IDDQ mode at ff, 1.98 V, 125 C, so the error was the integrator's. The kit's cell netlists have no parasitic capacitance, and ngspice stepped across the flip-flops' internal switching in one step. A clock buffer inserted by Yosys's clkbufmap did not help and was taken out. The fix is a tester edge of 1 ns in benches/tm_frame.inc, which passes at every corner. A change to this deck's edges or time step needs the 50 ps check again, because the margin against the artifact is not known.

### Slow start-up at ss_cold
The first start-up injector ran from pbias to nbias. At ss, 1.62 V, -40 C the 1 ms ramp gave 77.6 us against the 20 us limit, because in the running state pbias sits 0.25 V below nbias and the injector clamped them together. The injector now feeds nbias from vdd, and start-up takes 2.6 us at ss_cold.

### Transmission gate drop and bias resistor
These figures come from benches/bias_check.sp, run outside the configuration. The first transmission gate (W = 2/4 um, L = 0.5 um) dropped 202 mV at 5 uA with the pin at 1.0 V, because both devices are weak near mid-rail. It is now 10/20 at L = 0.35 (52 mV at tt). The master resistor of 15.0 kOhm gave 5.75 uA, since the nbias unit runs in moderate inversion; it is now 16.6 kOhm.

### Co-simulation restarts and the start-up bench
The co-simulated controller cannot be restarted inside one ngspice process ("This VVP simulation has already run and can not be reused"), so the start-up bench, which runs two supply ramps with alterparam and reset, uses the controller's gate netlist. Only the function bench uses the co-simulation.

### Undershoot after the falling step
With Cm2 = 9.8 pF the falling 0.4 V step undershot by 8.5% of the step at tt and 10.6% at ff_cold and rang once, while the rising step stayed under 0.5%. During the fall, Mf slews the load and v2 rises to about 1.5 V, so M3 is off. v2 settles 10 to 17 mV above its level before the step, because M3 carries less current at the lower output. The DFC block multiplies that shift by its gain of 56 above the filter corner, so d4 is driven into its lower rail (-0.07 V at ff_cold) just as M3 takes the load back from Mf. M42 is then in triode, the block stops damping, and the output runs past 0.2 V. The filter node g42 moves by less than 0.1 V and recovers with the filter's time constant, so it sets the slow tail and not the undershoot. After the rising step d4 swings upwards, where it has more room, so that step stays clean.

A larger Cm2 holds d4 off its rail. Above the block's transition d4 integrates the swing of v2 on Cm2, so with twice the capacitance it moves about half as far during the hand-back. Each change below was first run on the settling deck at ff_cold, the worst corner, on a scratch copy of the netlist:

| Change | Overshoot of the falling step at ff_cold | Lowest d4 |
|---|---|---|
| none (Cm2 9.8 pF) | 10.6% | -0.07 V |
| R41 a quarter as long, filter four times faster | 11.7% | -0.10 V |
| M42 at L = 1, DFC gain about halved | 11.2% | -0.06 V |
| Cm2 7.4 pF (50 x 50 um) | 12.8% | -0.10 V |
| Cm2 14.5 pF (85 x 85 um) | 5.6% | 0.00 V |
| Cm2 20 pF (100 x 100 um) | 3.4% | 0.14 V |

Cm2 is now 20 pF. Its figures from the stability, settling, noise and current benches at the four corners are in the table below (before, after).

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| overshoot, falling step (%) | 8.5, 1.2 | 4.4, 0.7 | 0.2, 0.3 | 10.6, 3.4 |
| overshoot, rising step (%) | 0.4, 0.4 | 0.4, 0.4 | 0.2, 0.3 | 0.5, 0.4 |
| settling to 1% (us) | 0.71, 0.47 | 0.75, 0.51 | 0.75, 0.75 | 0.63, 0.42 |
| ugb at 1 nF, worst input (MHz) | 1.66, 1.65 | 1.48, 1.48 | 1.17, 1.16 | 2.09, 2.08 |
| phase margin, worst (deg) | 64.0, 64.4 | 63.1, 63.5 | 69.8, 70.2 | 63.3, 63.8 |
| gain margin, worst (dB) | 17.2, 17.3 | 17.1, 17.2 | 18.9, 19.0 | 16.6, 16.7 |
| noise at 10 kHz (nV/rtHz) | 15.9, 15.9 | 15.9, 15.7 | 17.1, 17.1 | 15.6, 15.6 |

The noise at ss_hot moves because its earlier figure rested on a wrong operating point, as the next note explains. The supply current at tt stayed at 1.03 mA. The MIM area grows by 5,100 um². On the extracted core the worst overshoot in the CI run of that time, at 1 nF only, was 3.9% (ff_cold, falling step); with 0.7 and 1.3 nF added (W-4) the CI run at 1e79132 gives 7.3% at ff_cold and 1.3 nF, and the project's row overshoot holds it under 10% at every corner.

### Overshoot of out on wake-up and on the supply ramps

The first design clamped v1 to vss and v2 to vdd in power-down and let the bias restart everything at once. The peaks of out below are from `signoff sim signoff/cesloadbuffer.toml function|startup` on the extracted core of that design, at ae1fba8 with the present benches. Leaving IDDQ mode is listed as reset at 0.6 V, frame at 0.2 V, frame at 0.6 V, reset at 0.2 V, and the ramps as 1 us at 0.2 V, 1 ms at 0.2 V, 1 us at 0.6 V, 1 ms at 0.6 V.

| Case | Corner | Peaks before (mV) |
|---|---|---|
| leaving IDDQ mode, above the final value | tt | 246, 407, 241, 440 |
| leaving IDDQ mode, above the final value | ss_cold | 274, 440, 269, 473 |
| supply ramps, above inp | ss_cold | 403, 325, 198, 339 |
| supply ramps, above inp | ff_cold | 390, 302, 180, 347 |

On release v1 starts at vss, so M21 and Mf stay off while M24 pulls v2 down, and M3 charges the load at about 2 V/us until out drags v1 up through Cm1. C41 starts discharged, so the DFC block gives no damping for several microseconds. On the 1 ms ramp pbias collapses to about 0.03 V between 1.1 and 1.3 V of supply while nbias is up, so M24 holds v2 low and M3 drives out towards vdd.

The hold was found in five steps, each run on the schematic at the four corners, both input levels, leaving IDDQ mode and both ramps, with transients of bias, core and testmode in which pd is driven directly:
1. Ideal holds of v1 and g42 through switches, released 3 us after the bias starts, gave 18 and 1.4 mV at tt (0.2 and 0.6 V). With v1 held at 0.6 V and 0.5 V instead of its 0.70 V the peaks at 0.2 V were 66 and 467 mV, so v1 must start within a few tens of mV of its operating point. A supply-independent hold of that accuracy in power-down would need several uA in IDDQ mode, so v1 is joined to the mirror's gate instead, and the tail's current sets it once the bias runs.
2. That join with g42 precharged and a 4 um v2 clamp still gave 121 mV at 0.2 V, because d4 sat at vss while held and Cm2 started far from its operating charge. Precharging d4 from v1 as well, with the 1 um clamp that leaves v2 near 1.1 V, brought every wake-up and 1 us ramp under 8 mV.
3. The 1 ms ramps still peaked at 85 to 705 mV. Below about 1.4 V at ss_cold no PMOS of a sensible size holds v2 against M24 (a 10 um clamp gives 7 uA at 1.13 V), so M24 has to be off while held. A switch in M24's gate from nbias shared M24's gate charge with the master bias when it closed, and the start-up row read 64 us at ss_cold. M24 therefore takes its gate from a diode of its own (ncore), which the bias block holds at vss until bias_up.
4. The detector with its input copy's gate at inp released the core at the supply where the pair just works, 1.0 to 1.3 V at 0.2 V input. There the v1 switch could not carry half the tail, and v1 started 95 to 230 mV below the mirror's gate (40/0.15 and then 100/0.35 devices). The copy's gate is now nbias, which stands for the highest input, so the release waits for the supply that carries the pair at 0.6 V input whatever the input is.
5. At ss_hot that supply is only 1.1 V, where the switch still left v1 0.23 V low and the ramp peaked at 36 mV. A copy of the v1 switch in the detector's chain (XM25) delays the release to 1.32 V there and leaves the slow corner, 1.57 V at ss_cold, where it was.

The bias block's own PMOS and NMOS currents were not used as the ready signal. At ss_cold on the 1 ms ramp with 0.6 V input they reach their final values at about 1.15 V of supply, while the tail reaches its 90 uA only near 1.45 V.

With the hold, the CI run at e8cbef6 (`.ci/run` on a clean clone, extracted core, build/signoff/cesloadbuffer/spec/values.csv) gives, in the same order of cases:

| Case | Corner | Peaks after (mV) |
|---|---|---|
| leaving IDDQ mode, above the final value | tt | 1.37, 0.92, 1.37, 0.93 |
| leaving IDDQ mode, above the final value | ss_hot | 1.88, 0.73, 1.86, 0.81 |
| leaving IDDQ mode, above the final value | ss_cold | 1.74, 1.13, 1.73, 1.12 |
| leaving IDDQ mode, above the final value | ff_cold | 1.45, 1.65, 1.45, 1.64 |
| supply ramps, above inp | tt | 1.05, 0.72, 1.69, 1.29 |
| supply ramps, above inp | ss_hot | 0.99, 0.47, 2.22, 0.81 |
| supply ramps, above inp | ss_cold | 1.56, 0.87, 2.17, 1.91 |
| supply ramps, above inp | ff_cold | 2.25, 0.77, 1.80, 2.42 |

The rows wake_overshoot and ramp_overshoot hold each to 40 mV. The start-up row reads 2.06 us at worst (ss_cold), against 2.64 us before, and IDDQ at 125 C 0.15 to 0.18 uA against 0.13 to 0.15 uA, the new devices' leakage included. The planted fault tests/faults/v1_clamp_to_vss.patch, which joins v1 to vss again in power-down, fails ramp_overshoot.

### Step of out during a fast supply ramp
The rows wake_overshoot and ramp_overshoot read the peak of out above its final value or above inp, and neither saw a step below inp. On the 1 us ramp out rose before the release, fell back to vss when the bias started and then rose to inp. Scratch copies of the CI run's startup decks at e8cbef6 (extracted core, wrdata added, ngspice run by hand in the run folder's copy) gave, before the release:

| Corner | 1 us ramp, peak and time above 20 mV | 1 ms ramp, peak |
|---|---|---|
| tt | 128 mV, 1.3 us | 13 mV |
| ss_hot | 157 mV, 1.2 us | 6 mV |
| ss_cold | 117 mV, 3.1 us | 16 mV |
| ff_cold | 90 mV, 1.1 us | 15 mV |

The figures are the same at 0.2 and 0.6 V input, so on a 0.2 V input out reaches about 80% of inp and comes back down. The cause, read from v2, d4, v1 and the hold signals of the tt run: while vdd is below about 1 V the clamp M25 (1/0.35, gate bias_ok) cannot keep v2 at vdd, so v2 lags by about 0.3 V and d4 follows v2 up through Cm2 (0.67 V at 0.55 us). When bias_ok_b passes about 1 V (0.6 us), M45 joins d4 to v1, which is still near 0.1 V, and Cm2 (20 pF) pulls v2 down from 0.67 to 0.24 V while vdd is 1.17 V. M25 then needs about 0.9 us to bring v2 back to vdd. Meanwhile the 1000 um M3 conducts and charges the load. Mf is off because v1 is near vss until the tail runs; once v1 reaches the mirror's gate, Mf takes out back to vss.

After leaving IDDQ mode out also rose by 9 to 16 mV while held and fell back, because v1 rises from its power-down level to the mirror's gate and Cm1 couples that onto out.

The rows ramp_monotonic and wake_monotonic now read the largest fall of out below its running peak, and out is held at vss by XMH while the core is held. Each step below was run on the schematic at the four corners, both input levels and both ramps, with scratch decks of the whole IP on 2026-12-24 and 2026-12-25:
1. M25 widened by parallel copies in the extracted deck (tt, 0.2 V input): at 4 um the step fell from 128 to 46 mV and at 8 um to 43 mV, because the lag below 1 V of supply remains, while the wake-up peak at 0.2 V rose from 0.92 to 8.0 mV, as v2 starts further above its operating point.
2. XMH on bias_ok_b, XM15 at 5/2 and a hysteresis sink switched by bias_ok. The 1 ms ramps released at 1.22 V at ss_hot, and v2 collapsed in the 5 us between bias_up and bias_ok, because M25 (1 um) cannot hold v2 at 1.2 V against M24's 80 uA. The hold then fought M3 at 13 mA, out rose to 450 mV and fell by 296 mV. Cause: the v2 clamp is too weak once M24 runs.
3. A regenerative sink on bias_up shortened that interval to 0.1 us. The 1 ms ramps improved, but the 1 us ramps overshot by 11 to 24 mV, because v2 was still at vdd at the release.
4. v2 joined to a diode that mirrors M3 at 1:6, switched by bias_ok. bias_ok's slow edge opened the diode before the clamps of v1 and d4 let go, v2 collapsed, and out fell by 87 to 228 mV. Cause: the holds must open together.
5. The diode switched by a latch with sharp outputs, but the v1 join still on the slow bias_ok. The first stage wound up while held, and out fell by 19 to 50 mV.
6. Every hold of the core on the latch's outputs (bias_ok_b and bias_ok), with M25 still on v2. M25 held v2 high at ff_cold, and the 1 us ramp fell by 9.6 mV. M25 was removed, since the diode sets v2.
7. The release at 1.31 V at tt and 1.217 V at ss_hot rang, and out fell by 19 to 22 mV. A scan of the release step at fixed supplies with 0.2 V input showed the step underdamped below about 1.32 V at tt and 1.23 V at ss_hot. XM15 at L = 1.5 puts the release 35 to 40 mV above those supplies, and one copy of the sink (rather than two) keeps the hysteresis near 0.1 V.

The present design is step 7. Its worst figures are in the rows ramp_monotonic and wake_monotonic of the README's table. The planted fault tests/faults/out_hold_gate_to_vss.patch ties XMH's gate to vss in the schematic and the drawn core and fails ramp_monotonic (362 mV at tt in `signoff sim signoff/cesloadbuffer.toml startup --corner tt` on a patched scratch copy).

### Unity-gain bandwidth at ss_cold
The unity-gain bandwidth at ss_cold (1 nF, 0.6 V input) read 1.11 MHz before the wake-up hold was added and 1.08 MHz after. It was traced by running the stability bench at ss_cold (`signoff sim` on a scratch copy of signoff/cesloadbuffer.toml without the four light-load rows, schematic and extracted) at the commits around the change, and then by reverting one group of devices at a time in hand-run copies of the decks:

| Commit | Change | Schematic (MHz) | Extracted (MHz) |
|---|---|---|---|
| ae1fba8 | before the shield and the hold | 1.1597 | 1.1136 |
| 25c629c | met5 shield on out over Cm1 | 1.1597 | 1.0823 |
| bd73a4e | last layout without the hold | 1.1597 | 1.0823 |
| 8b36a10 | hold devices drawn | 1.1590 | 1.0813 |

The fall is the met5 shield over Cm1, which was drawn just before the hold. It adds 2.58 pF from v1 to out beside Cm1's 74 pF, so Cm1 acts about 3.5% larger. Removing 2.58 pF between v1 and out in the extraction of 25c629c gives 1.1136 MHz again. The hold devices cost about 1 kHz on the extracted core. M24's gate on ncore (a single diode) instead of nbias costs 0.7 kHz, and the junctions of M16 and M17 on nm and v1 0.2 kHz. The operating point does not change. The out hold and the v2 diode leave the figure at 1.081 MHz (`signoff sim` at ss_cold on the extracted core, 2026-12-25), because XMH's drain sits on out beside the 1 nF load.

### Brown-out before the hold re-engaged
The dip of the start-up bench (the corner's supply to 1.2 V and back, 1 us edges, 10 us at 1.2 V, rst_n high) first gave a peak of out 55 mV above inp at ss_cold and 59 mV at ff_cold, with 0.6 V input (`signoff sim signoff/cesloadbuffer.toml startup --schematic` on 2026-12-25). At 1.2 V the input pair cannot carry 0.6 V, v2 falls to vss and M3 lifts out by about 10 mV/us, while the latch was set only about 5 us after the supply reached 1.2 V. ready_b must rise through its 2.5 pF from near vss at about 0.5 uA before bias_up falls, and the falling supply first pulls it below vss through that capacitor. Smaller XC1 would shorten the interval between bias_up and ok_int on the release, which step 3 above shows is needed. The fix is the comparison lost (XM43 and XM44), which has no capacitor and sets the latch within about 0.2 us once the chain's current falls below a twelfth of a pbias unit. That level lies below the detector's re-engage level, so it does not move the release or the re-engage supply on a slow fall. The peak after the dip then fell to 9.52 mV at ff_cold and 4.81 mV at ss_cold on the extracted core (the CI run at c715fe1). At ss_hot the re-engage supply is under 1.2 V, and the amplifier rides through the dip with out 2.21 mV above inp at most in the same run.

### Drop between M24's sources and the vss pin
The plan gives 0.3 mV or less between M24's source and the vss pin, where the bias block's reference will join. Three layouts were run through `make rc-check`, each read at ss_hot over M24's 16 fingers:
1. M24 on a 20 um met4 riser and a 5.7 um met4 band along the bottom edge to the pin: 0.28 to 0.37 mV, gm3 + gmf2 17.29 mS at 0.2 V.
2. The band widened to 8.7 um: 0.25 to 0.34 mV, 17.30 mS.
3. M24's met1 source bus widened from 1.4 to 2.8 um, with a via stack of that height to the riser: 0.23 to 0.33 mV, 17.30 mS.

Each step took less off the drop, because most of it does not lie in the return. The nodal solve in the RC extraction section puts 0.11 mV in the return metal and 0.14 to 0.24 mV in each finger's own contact column (25 to 43 Ohm in Magic's model at about 6 uA a finger). A wider return cannot reach that part; more contacts per finger would need a new device drawing for the core's every device, and M24's reference XM27 shares the same finger. The worst finger stays 0.026 mV above 0.3 mV in signoff/pending.

### Node names across RC extractions
One run of `make rc-check` on the grouped drawing read one of M13's 18 source nodes at 1.12 to 1.25 mV, against 0.20 to 0.27 mV for the other 17. The check wrote its operating-point deck from the names in build/extracted/core.spice and then let `signoff sim` extract the core again. Magic's RC extraction numbers the pieces of a net differently from one extraction to the next, so the node vdd__label0xt42, an M13 source in the first netlist, was the source of an M3 finger, carrying about 35 uA of M3's 0.7 mA, in the netlist that was simulated. The output deck is now a command bench of the check's own configuration, which writes its deck from $SIGNOFF_NETLIST, the netlist of that very run. All 18 of M13's sources then read 0.20 to 0.27 mV, and M24's 0.229 to 0.316 mV as before.

### Supply current 12% low with R1 drawn in bars
The first drawing of R1 had five 0.69 x 7 um bars for the schematic's one 0.69 x 35 um device. It matched, because the compare merges series resistors, but the supply current at tt fell from 1.038 to 0.912 mA with the bias block extracted (`signoff sim signoff/cesloadbuffer.toml current --corner tt`). The kit's res_high_po model gives each device two heads of about 262 Ohm at this width, so five bars read 19.11 kOhm against 17.01 kOhm for one (an ngspice operating point of both forms at tt). In the beta multiplier the voltage across R1 stays near n·VT·ln(8) (it fell by only 1.7%, to 83.1 mV), so the master current fell by about 12.5%, and I_Q and the supply current with it. The schematic now has R1 as the five bars that are drawn, each 0.69 x 6.11 um, 17.02 kOhm in all at tt and within 0.5% of the single device from -40 to 125 C, and the supply current at tt is 1.038 mA again. R41's forty bars in the core read 2.178 MOhm against 2.140 MOhm for its one schematic device (the same operating point at tt), 1.8% more, which only moves the DFC filter's corner, and that extraction is what every bench has simulated.

### Start-up fault no longer caught with the bias block drawn
The planted fault tests/faults/startup_injector.patch puts the start-up injector XM7's source on vss. On the schematic the beta multiplier then started late at ss_cold (74 us against 20 us), and the start-up row caught it. With the bias block extracted it starts within 0.3 to 0.5 us at tt, ss_hot and ff_cold and within 3.3 us at ss_cold on the 1 us ramp (`signoff sim` of the start-up benches on a patched scratch copy), because the supply ramp couples through the drawn wiring into the beta multiplier. The fault stays in signoff/cesloadbuffer.toml as a listed miss in signoff/pending. The new fault tests/faults/bias_clamp_gate.patch takes XM10's gate from pd_b, so nbias is clamped in normal mode, and fails bias_startup at every corner in signoff/bias.toml. The injector is kept, because the zero-current state is still a solution at DC.

### Peak after the dip into 0.1 nF with the bias block drawn
With the bias block extracted, the peak of out above inp after the start-up bench's dip to 1.2 V (1 us edges) into 0.1 nF with light_load high rose from 14.4 to 43.1 mV at ss_cold and from 32.3 to 46.9 mV at ff_cold, against 40 mV (row ramp_overshoot_light, the CI run at 39f311a, the first with the three blocks extracted). In the normal range it rose to 26.2 mV at ss_cold and 22.6 mV at ff_cold, within the limit. With attempt 1 below kept, the CI run at 3b8c377 gives 28.6 and 46.8 mV in the light range and 14.9 and 22.3 mV in the normal range. The hold is set by the loss detector, which compares the ready chain's copy current (XM44) with a twelfth of a pbias unit (XM43) on the node lost, and lost then has to rise to about 0.9 V, where the latch flips in the scratch runs below, through its own capacitance on a difference of a fraction of a microampere. The schematic gives lost only its junctions and gates. The drawing first ran it along both channels across 160 um of the block, 54 fF of wiring, and the latch was set 0.3 us later at ss_cold and about 0.1 us later at ff_cold, after the supply had reached 1.2 V. Scratch runs of the dip with the run's own netlists, with out and the bias nodes written out, gave these attempts:
1. XM43 and XM44 moved beside XM45 and XM46 at the ends of the latch's groups, so lost has 25 fF of wiring: 28.6 mV at ss_cold, 46.8 mV at ff_cold. This drawing is kept.
2. XM43 and XM44 twice as wide, which keeps the level and doubles the current: 46.9 mV at ff_cold.
3. XM45 two and four times as wide, so hold_b falls at a lower voltage of lost: 46.9 mV at ff_cold.
4. XM43's length from 3 to 2.5 um and to 2 um, which raises the loss level: 46.7 and 39.4 mV. At L 2 the loss level lies above the ready detector's re-engage level, so lost, not ready_b, would set the re-engage supply, and the peak still sits on the edge described below, so this was not taken.

The peak at ff_cold lies on an edge. If the latch is set before the supply reaches 1.2 V, out peaks at 33 to 37 mV, and if after, at about 46 mV. With lost's wiring removed from the extracted netlist the peak is 37.1 mV, with 15% of it (3.8 fF) 41.8 mV and with half of it 46.5 mV, so lost would need well under 3.8 fF of wiring, which four devices in two tap rings cannot give. ramp_overshoot_light therefore stands in signoff/pending with 46.9 mV at ff_cold. The normal range and every other row of the ramps stay within their limits. A loss detector with a faster comparison (a larger current difference once the copy falls, at the same level) is the open design step. With the input pair at 0.27 um, which loses the loop at a higher supply during the fall, the CI run at 956abc2 gives 26.2 mV at ss_cold and 50.7 mV at ff_cold in the light range.

### Cuts lost to rounding in the layout script
When the core's drawing was split into cells placed by a shift, some groups came out with more contacts than the flat drawing had. The cut arrays counted their rows by a floor division of floating-point sizes, so a region sized for exactly n cuts, such as the licon column of a stripe, gave n - 1 at some coordinates and n at others. The flat drawing had lost 283 licons and 8 vias in this way, for example in M3's stripes. The count now allows for rounding, and coordinates snap halves upward, so a group draws the same wherever it is placed. With both changes made to a copy of the flat script as well, the restructured script wrote the same shapes on every layer. Against the drawing before the change, the extraction's devices were identical and every coupling capacitance agreed within 0.25 fF, and both DRC decks and the match passed.

### Operating point of the AC and noise benches
The noise bench at ss_hot reached its operating point only through ngspice's transient fallback. That point is not a DC solution, because the fallback runs for 10 us and the DFC filter (2 MOhm, 3.9 pF) has not settled by then. d4 was left at 0.43 V against 0.71 V at DC, and the noise at 10 kHz read 15.88 nV/rtHz against 15.66 at the DC point. A single flip-flop of the controller, held in reset at ss and 125 C, fails in the same way under `.noise` on its own, while `op` on the same deck converges directly. The last step of gmin stepping, with the diagonal gmin removed, fails on nodes inside the cells that only leakage defines. Nodesets, even on every node of the controller at the converged solution, do not help. The stability, noise and PSRR decks therefore set gshunt to 1e-12 S (1 TOhm from every node to ground), which is 1 uV of error at the 2 MOhm filter node. Every AC and noise run then converges in DC at the four corners, and the point matches a 1 ms transient to within 0.1 mV on every analog node.

### Operating point of the budgets bench with the hold latch
With the hold latch and XMH in place, ngspice's DC solution of benches/operating_point.sp (schematic netlists, signoff/budgets.toml) failed at five of its eight points, and the transient fallback left d4 at 0.37 V against 0.75 V, so gm2 against gm4 read 2.80 at ss_cold against 3.00 before (the CI run at 20b55fe). A scratch copy without XMH converges in DC, and gshunt of 1e-12 S, which repairs the AC decks (see the note above), and nodesets on the latch do not help. The bench now reads the devices at the end of a 120 us transient from that point, which gives 3.00 at ss_cold again (`signoff sim signoff/budgets.toml operating_point` at ss_cold and ss_hot). The whole-IP decks on the extracted core converge in DC at every point of that CI run.

### Synthesis target in the stock flow
The first run of the stock flow synthesised the controller without a timing target for ABC. OpenROAD-flow-scripts takes the clock period from the SDC's text with sed, and flow/tm_ctrl.sdc gives the period as a Tcl variable, so clock_period.txt was empty and ABC was called without -D. flow/config.mk now sets ABC_CLOCK_PERIOD_IN_PS to 100000 (100 ns). The routed result and both slacks were the same before and after, because the controller has about 67 ns of setup slack at that period.

### Model phase margin without the mirror pole
The first model followed Fig. 4(b) alone. Its unity-gain frequency agreed within 1.7% at tt, but its phase margin read 75.2 degrees against the transistors' 68.1, and its gain margin 21.4 dB against 17.1. The first stage's admittance from inp to v1 lagged by 4.5 degrees at 1 MHz, which is the pole and zero of the 90/8 mirror near 6 MHz, carrying half of the pair's current. The model then delayed half of the first stage's current by that pole, taken from the measured phase at 1 MHz, and the phase margin agreed within 0.5 degrees at every corner. The tail's pole and a fit from inn came later (Behavioural model, Gain margin above the transistors').

### Model noise at the hot corner
The noise source was first fitted through the transistors' input noise at 100 Hz and 100 kHz. At ss_hot the model read 18.0 against 15.7 nV/rtHz at 10 kHz (15% high), because above 30 kHz the input-referred noise rises again as the loop gain falls, and the 100 kHz point is not white. The fit became a least-squares fit of white plus 1/f from 10 Hz to 30 kHz, each point weighted by its own density, and it agreed within 2% at 10 kHz at the four corners. Its flicker exponent is now fitted too (Behavioural model, Flicker exponent of the input noise).

### Dip peak with a standard-threshold switch
The first switch was a standard nfet_01v8 of 30/0.15. With it, the peak of out above inp after the dip to 1.2 V rose from 11.6 to 17.5 mV at tt and from 9.5 to 18.3 mV at ff_cold on the extracted core (the CI runs at c715fe1 and at fc895cc). At 1.2 V the switch's gate is at the supply, and with out at 0.6 V and the body effect it is nearly off: a single-device run at tt gives 39 kOhm there, so Cm1b leaves the loop while the supply recovers. On the schematic at tt, a scratch copy with the switch's gate on an ideal 1.8 V source gave 10.6 mV against 15.5 mV as drawn, one with Cm1b wired to out gave 10.7 mV, and twice or four times the width gave 14.7 and 13.5 mV. A low-threshold switch of the same size gives 4.4 kOhm at 1.2 V and 11.0 mV on the schematic at tt, and 12.4 mV at most at tt and ff_cold on the extracted core (`signoff sim signoff/cesloadbuffer.toml startup --corner tt,ff_cold`). The switch is now nfet_01v8_lvt, with an lvtn layer over it in the drawing.

### Fall of out after a 1 us supply ramp into 0.1 nF
With light_load high and 0.1 nF, the 1 us supply ramp of the start-up bench lifts out to 34 mV at tt (40 mV at ss_cold, 39 mV at ff_cold, and 48.1 mV at ss_cold on the extracted core in the CI run at 362c69f) before the out hold can conduct, and XMH then takes it back to vss, so out falls 34 to 40 mV below its running peak against 10 mV (ramp_monotonic_light; `signoff sim signoff/cesloadbuffer.toml startup --schematic --at light_load=1 --at cload=0.1n` at the four corners on 2026-12-25). The 1 ms ramp and the dip give 3.2 mV at most, and the wake-ups of the function bench 2.2 mV. On the extracted core in the CI run at 362c69f they give 6.5 mV (ss_hot, 1 ms ramp) and 2.0 mV. Below about 0.6 V of supply no device conducts, and out follows the supply through capacitance alone. In a scratch copy of the tt run, driving inn from an ideal copy of out instead of out itself cut the peak from 34 to 12 mV, and removing Cm1a cut it to 26 mV. The input pair's gates (1500 um² a side then, 1620 um² at L = 0.27 um) couple out to the pair's source and n-well, and Cm1a passes on a share of v1's rise. Together they lift out by about 6% of the supply into 0.13 nF, where 1 nF takes about 1% (the normal range's 6.75 mV at most over the ramps). Three attempts on the hold, each a scratch copy of the same tt run, 1 us ramp and 0.2 V input:
1. XMH's gate on vdd instead of bias_ok_b, which rises at about 78% of the supply at first: 28.2 mV.
2. XMH as a low-threshold device (nfet_01v8_lvt): 28.5 mV, and 23.3 mV with its gate on vdd.
3. XMH four times as wide, gate on vdd: 27.3 mV.

A clamp of the pair's tail node to vss while held left the peak at 34.4 mV, because the tail node also follows the supply through capacitance. To stay under 10 mV the hold would have to conduct about 13 uA at a supply of 0.15 V. The row stays in signoff/pending with its best figure from the design as built, and the datasheet states the lift in the light range. With the input pair at 0.27 um (see Input noise at the fast, hot, low-supply crossing) the CI run at 956abc2 gives 47.8 mV at ss_cold on the extracted blocks, and 10.5 mV on the 1 ms ramp at ss_hot with 0.2 V input.

### Bench mechanics
- ngspice read `let x = (a < b)` in a control block as an output redirect. Comparisons now use `lt` and `gt` inside `if`.
- Measures written as `.meas` cards above a `.control` block that calls `run` left no vectors for `let`. The measures now sit in the control block after `run`.
- The settling post script refuses a record that ends less than one step interval after the second step, so the settling transient runs to 25 us.
- A `.vvp` file from /usr/bin/iverilog (version 12) is refused by ngspice's libvvp 13. The build uses the iverilog on PATH (/usr/local/bin, version 13).
- The extracted core has 541 devices where its schematic has 28, and ngspice takes about 19 s only to read such a deck with the kit's models. The offset transient, run 98 times in CI, therefore takes a time step ceiling of 0.5 us instead of 20 ns. On one extracted run at tt, ceilings of 20 ns, 200 ns and 1 us gave the same offset to 0.1 nV in 45, 31 and 24 s.
- The running peak of out is found by a `while` loop over the transient's points. In the function bench, whose plot holds every node of the extracted core, each vector that the loop reads is looked up among all of them, and one run took 500 to 975 s in the CI run at 20b55fe (2968 s in all, 2028 s of it for the planted faults). The loop now runs in a plot of its own (`setplot new`), and the function bench at tt takes 193 s.
- The supply bench's slow ramps take a time step ceiling of 4 us instead of 1 us, because it runs 68 times in CI (30 mismatch samples at each input level). On the extracted blocks at ss_cold the release and hold supplies moved by 0.03 mV at most, and the run took 22 s instead of 29 s.
