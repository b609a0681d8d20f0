Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan, a second review of the plan later added two cases (R2-1 and R2-2), a review of the first landing and of the layout plan added L-1 to L-5, F-1 and F-2, and a review of the built specification and of the plan's extensions added W-1 to W-5, K-1 to K-4, M-1, M-2, U-1 to U-3, S-1 and P-1 to P-4, and a review of the wake-up hold and of the documents added W-6 to W-12, C-1 and S-2. Each finding below is stated in the project's own terms. "Covered by" names the row of ``signoff/cesloadbuffer.toml`` or the run that shows the case; rows run at the four locked corners unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR-1
     - A diode-loaded DFC block (gain 3) has its transition gm42/(2π·Cm2) at or above the crossover, so it acts as a Miller capacitor on v2. Phase margin at 1.3 nF falls to 31 to 47 degrees and gain margin to 8 dB.
     - serious
     - M42's gate is fed from its drain through a 2 MOhm, 3.9 pF low-pass filter, so the block has a gain of 56 above 20 kHz and, with Cm2 = 20 pF, its transition sits at 43 kHz at tt. The model takes the block's gm4, output conductance, output capacitance and Cm2 from the extracted core's admittances above the filter's corner.
     - rows pm and gain_margin at 0.7, 1 and 1.3 nF and both input levels, all corners; row settling for a slow tail of the filter; rows model_agreement and model_gain_margin, and the fault dfc_cm2_to_vss
   * - DR-2
     - A strong-inversion stage-1 mirror leaves v1 0.3 to 0.5 V from the mirror gate, which is 3 to 6 mV of systematic offset, and leaves the inn-side pair device 0.05 V at 0.2 V input and 125 C.
     - serious
     - The mirror runs in moderate inversion. It is now a long device (90/8) for flicker noise, so M21's width centres the remaining gap; the systematic offset is -0.32 to +0.41 mV on the extracted core (CI run at 1e79132).
     - rows offset_systematic (no mismatch, 0.2 and 0.6 V) and pair_headroom (VSD minus VDS,sat at 0.2 V, 0.10 V at ss_hot); doc/design_notes.md
   * - DR-3
     - The stage-1 mirror's pole and zero were missing from the phase budget, about 6 to 8 degrees at the fast corner.
     - serious
     - The loop gain is simulated with the mirror in place. The larger mirror lowers its doublet, and on the extracted core the smallest margin is 63.5 degrees (ss_hot, 1.3 nF) and 64.5 degrees at ff_cold (CI run at 1e79132).
     - row pm at ff_cold and 1.3 nF on the extracted core; row core_pm in ``signoff/core.toml``
   * - DR-4
     - The unity-gain bandwidth at ss_hot comes to about 1 MHz, because R·C rises by a third there and the crossover sits below gm1/Cm1.
     - serious
     - The crossover is aimed at 1.7 MHz at tt. The slowest corner turned out to be ss_cold (1.08 MHz on the extracted core, CI run at 1e79132), where the master current is lowest.
     - row ugb at both input levels, all corners
   * - DR-5
     - I_Q of 0.5 mA gives no margin on gm3 + gmf2 at ss_hot, and DIBL in Mf at 0.2 V output takes another 16%.
     - serious
     - Mf has 156 fingers, and at ss_hot and 0.2 V I_Q is 0.76 mA and gm3 + gmf2 is 17.6 mS on the schematic (signoff/budgets.toml, CI run at 1e79132) and 17.30 mS in the RC extraction (``make rc-check``).
     - rows output_gm (ss_hot, 0.2 and 0.6 V), gm2_over_gm4 and supply_current
   * - DR-6
     - pd and bias_en are undefined until the first reset, so a supply ramp with rst_n high can wake the part in IDDQ mode.
     - serious
     - rst_n must be low while vdd rises. The start-up bench ramps the supply with rst_n low, and the reset test holds rst_n low from time zero.
     - rows startup (1 us and 1 ms ramps) and logic_reset
   * - DR-7
     - An IDDQ deck with the controller in co-simulation draws nothing from vdd for the logic, so the logic's leakage at 125 C is never measured.
     - serious
     - The iddq deck runs tm_ctrl as its Yosys gate netlist on the kit's cell SPICE, with the frame clocked in from the pins.
     - row iddq at 125 C, every process corner
   * - DR-8
     - M21 and M24 at L = 0.15 um leak 2 to 3 uA in power-down at ff and 125 C, and gain_stage had no pd_b.
     - minor
     - Every device that holds vdd off in power-down has L of 0.35 um or more, and gain_stage has pd_b for its v2 clamp.
     - row iddq
   * - DR-9
     - A fault aimed at the offset row would rerun 90 samples at every corner.
     - minor
     - The circuit fault aims at the start-up row and the logic fault at the logic bench.
     - CI run time
   * - R2-1
     - Bandwidth, phase margin and noise can pass on the schematic while the drawn core, with wiring on v1, v2 and the 6 mm pair, loses the last few degrees.
     - serious
     - The core is drawn, and every bench of ``signoff/cesloadbuffer.toml`` simulates its extraction at every corner, load and input level.
     - rows ugb, pm and noise on the extracted core; row core_pm in ``signoff/core.toml``
   * - R2-2
     - No sign-off bench enters bias mode, so swapped controls of the transmission gate pass every row.
     - serious
     - The function bench loads the bias frame, reads the tester pin into a 0.9 V load in bias mode and again after the normal frame, and prints no tracking error unless both are right.
     - rows tester_current (3 to 8 uA) and tester_current_off (under 0.1 uA), and function
   * - L-1
     - The extracted core renumbers its devices, so a bench that probes a device inside the core voids every run of its rows once the core is drawn.
     - serious
     - The stability, offset and current benches read only node voltages and source currents. The device figures (I_Q, gm3, gmf2, gm2 against gm4, Cp2, the pair's margin) come from benches/operating_point.sp in ``signoff/budgets.toml``, which keeps the core's schematic.
     - every locked row run on the extracted core in CI; rows output_gm, gm2_over_gm4 and pair_headroom in ``signoff/budgets.toml``
   * - L-2
     - M21 (2.625/1 fingers) and Mf (2.5/1) cannot be drawn from one unit within the match's 1%, the mirror's nine fingers cannot be split into equal cross-coupled halves, and M22 and M23 cannot share one diffusion.
     - serious
     - Mf is 156 fingers of M21's 2.625/1 unit, which raises I_Q by about 5%. The mirror has ten 9/8 fingers a side. M22 and M23 are drawn on diffusions of their own.
     - lvs in ``signoff/core.toml``; rows offset_systematic and output_gm at every corner
   * - L-3
     - A return shared between Mf's 0.7 mA and the stage-1 mirror or M21 moves the offset and takes gm3 + gmf2 at ss_hot below 16.3 mS, and a capacitance-only extraction cannot show it.
     - serious
     - Mf and M3 have their own returns to the pins, and the mirror and M21 meet on a quiet rail. On the present layout the RC extraction moves the offset by 0.008 mV at most and leaves gm3 + gmf2 at 17.30 mS at ss_hot (``make rc-check`` on 2026-12-24).
     - ``make rc-check``, recorded in doc/design_notes.md (RC extraction)
   * - L-4
     - A ring of dummy MIM units around Cm1 would double the core's area, and the capacitors are matched to nothing.
     - minor
     - No dummy ring. The core is 79,940 um² (CI run at 1e79132).
     - core.area_um2, printed by sign-off
   * - L-5
     - A folded R41 with many hand-drawn bends can read more than 1% long in the match.
     - minor
     - R41 is forty straight 53.75 um bars joined in li1, which the match merges in series.
     - lvs in ``signoff/core.toml``
   * - F-1
     - The noise bench at ss_hot reached its operating point only through the transient fallback, which left the DFC filter unsettled (d4 at 0.43 V against 0.71 V) and read the noise on a wrong point.
     - minor
     - The stability, noise and PSRR benches set gshunt to 1e-12 S. Every AC and noise run converges in DC, and the point matches a 1 ms transient on every analog node.
     - the sign-off log, which prints no transient-fallback note
   * - F-2
     - The falling 0.4 V step undershot by 8.5% at tt and 10.6% at ff_cold and rang once, because the DFC block drove d4 into its lower rail while M3 took the load back from Mf.
     - minor
     - Cm2 is 20 pF, which holds d4 off the rail. The settling bench prints each step's overshoot.
     - row overshoot (at most 10%) on the extracted core at every corner
   * - W-1
     - On the extracted core, out peaks 0.24 to 0.47 V above its final value after leaving IDDQ mode, and 0.18 to 0.40 V above inp on a 1 us supply ramp with rst_n low, because v1 starts at vss, M21 and Mf stay off while M24 pulls v2 down, and M3 slews the load with no damping from the discharged DFC filter.
     - serious
     - The bias block gives bias_ok once a copy of the tail, an input device at the highest input and the core's v1 switch carries current. Until then v1 is joined to the mirror's gate, d4 and g42 to v1, v2 waits on a diode that mirrors M3, and out is held at vss, so the stages start at their operating points. The design notes give the peaks before and after. The steps of out below inp that remained are repaired under W-6 and W-7.
     - rows wake_overshoot (leaving IDDQ mode by a frame and by reset, 0.2 and 0.6 V) and ramp_overshoot (1 us and 1 ms ramps, 0.2 and 0.6 V), at most 40 mV, every corner; fault v1_clamp_to_vss
   * - W-2
     - On a 1 ms supply ramp at 0.6 V input, out sits between 0.66 and 0.94 V for about 100 us while vdd passes 1.1 to 1.3 V, because pbias collapses there while nbias is up, so M24 holds v2 low and M3 is fully on.
     - serious
     - The sink M24 takes its gate from a diode of its own (ncore), which the bias block holds off until the copy of the tail carries current, and v2 is clamped until bias_ok. The master bias is not held, so the row startup keeps its meaning.
     - rows ramp_overshoot and startup, every corner
   * - W-3
     - The datasheet gave 1.03 mA as the maximum supply current, while the master current is PTAT over R and the extracted core draws about 1.5 mA at ff, 1.98 V, 125 C with R low.
     - serious
     - The current bench prints the supply current at every corner, and the crossings add it on the extracted core. The datasheet's maximum is the largest of these with its condition. The specification's 1.2 mA stays a limit at typical.
     - row supply_current_corners (printed, every corner); ``make crossings``
   * - W-4
     - The overshoot row ran at 1 nF only, and the falling step at 1.3 nF and ff_cold undershoots 8.5%.
     - minor
     - The settling bench takes {cload}, and the overshoot row runs at 0.7, 1 and 1.3 nF.
     - row overshoot, every corner and load
   * - W-5
     - At ff, 1.62 V, 125 C with R and C low the offset without mismatch is about -1.6 mV at 0.2 V input, worse than the crossing with typical R and C.
     - minor
     - The crossings include ff at 1.62 V and 1.98 V, 125 C, with R and C low. The miss stays in signoff/pending with the rerun's worst figure.
     - ``make crossings``; signoff/pending
   * - K-1
     - M24's source returned over thin met2 and a rail shared with the mirror and M42, about 1.5 mV, which takes about 0.3 mS off gm3 + gmf2 at ss_hot.
     - serious
     - M24 and M13 return to the core's vss and vdd pins on met4 of their own. The bias block returns M1, R1, XM13, XM14 and XM27 on a met4 line that meets its vss rail only under its vss pin, and M3, M4, XM26 and XM11 on a met4 line that meets its vdd rail only under its vdd pin, and the macro joins each of those pins to the core's, so each pair meets at one point. The RC extraction at ss_hot (make rc-check of 2026-12-25, whose output deck is now written from the netlist that it simulates) gives 0.229 to 0.316 mV at M24's sources and 0.200 to 0.272 mV at M13's, of which about 0.11 and 0.13 mV lie in the return metal and the rest in each finger's contact column, and gm3 + gmf2 of 17.32 mS at 0.2 V (17.45 mS C only). The 1.25 mV that an earlier run read at one M13 node was an M3 finger's source, read across two extractions. The worst finger of M24 stays 0.016 mV above 0.3 mV after three recorded attempts.
     - ``make rc-check``, recorded in doc/design_notes.md (RC extraction, Drawn bias and test-mode blocks); signoff/pending (m24_return); the joins themselves come with the macro
   * - K-2
     - All of M3's current ran on one 0.8 um met2 bus, about 1.2 mA/um at 125 C and 11 Ohm in M3's drain.
     - serious
     - A 2.5 um met2 bus with met1 strapped under it. Every wire of the output path stays within 0.65 mA/um in met1 and met2 and 1.5 mA/um in met3, below the kit's technology-LEF figures derated to 125 C.
     - drawing, recorded in doc/design_notes.md (Returns, output path and shield)
   * - K-3
     - Cm1's top plate (v1) had nothing above it, so met5 that the chip runs over the core couples into the highest-impedance node.
     - serious
     - A met5 sheet covers Cm1, on out over Cm1a and on cm1b over Cm1b, so its coupling over Cm1b stays out of Cm1a in the light range. The extraction gives 2.24 pF of wiring capacitance from v1 to out and 3.65 pF from v1 to cm1b.
     - lvs and core_pm in ``signoff/core.toml``; doc/design_notes.md (Returns, output path and shield)
   * - K-4
     - layout/core.py is one flat cell with its routes in literals, and the tap rings of the pair and mirror reached metal through one contact each.
     - minor
     - layout/core.py draws each device group as a cell of its own placed by a shift, and takes the routes between groups from the devices' pins and named tracks, so Cm1 and Mf move by a line or two. The rings have a contact at least every 8 um. The primitives (devices with their rings, taps, vias, MIM units, resistor bars, groups and tracks) are one module, layout/draw.py, which layout/core.py, layout/bias.py and layout/testmode.py import; moving them left the core's GDS identical shape for shape.
     - lvs, both DRC decks and the block's own row in ``signoff/core.toml``, ``signoff/bias.toml`` and ``signoff/testmode.toml``; the faults layout_pair_unit, cm1_gate_inverted, bias_r1_bar_short and bias_clamp_gate
   * - M-1
     - A loop gain of the wrong sign read 248 degrees of phase margin and passed, and the phase margin was taken at the first unity crossing only.
     - serious
     - loop_margins refuses a loop whose phase at low frequency lies outside -135 to +45 degrees, which holds every loop of the right sign, integrators included, and refuses every loop of the wrong sign. The phase margin is the worst over every unity crossing.
     - tests/test_loop.py (wrong-sign loops, a loop that crosses unity three times in both orders of severity)
   * - M-2
     - The model is compared with the transistors only on the unity-gain frequency, and its gain margin reads about 2.4 dB high because v2's rising admittance above 1 MHz is not in it.
     - serious
     - The model has the pole of v2's rising conductance (M24's gate-drain coupling, near 23 MHz), and its first stage is fitted from inn with the pair's common source as a node of its own, which was the larger cause of the high gain margin. The switch's resistance is in series with Cm1. On the extracted blocks (CI run at 3b8c377) the phase margin agrees within 0.89 degrees and the gain margin within 0.18 dB at 1 nF, and the light range's unity-gain frequency within 2.2% at 0.1 nF.
     - rows model_pm_agreement (3 degrees), model_gm_agreement (1.5 dB) and model_agreement_light (15%), all corners; the noise at 100 kHz is printed (vn_100k_error_pct) and gates nothing, because the model has no noise source for the later stages
   * - U-1
     - ``make sim`` and ``make noise`` read the previous run's files when ngspice writes nothing, and printed old figures with status 0.
     - serious
     - The driver removes each bench's output files before the run.
     - tests/test_sim.py (a simulator stub that writes nothing)
   * - U-2
     - ``make sim CORNER=ss`` loaded nominal R and C, so the customer's command disagreed with the datasheet at ss_cold.
     - serious
     - The driver and the test program take tt, ss_hot, ss_cold and ff_cold by name with their R, C, supply and temperature, and a process letter with R and C high for ss, low for ff and typical otherwise (--rc overrides), and they print what they used.
     - tests/test_sim.py and tests/test_tester.py
   * - U-3
     - An integrator finds no single macro, LEF or pin map, and pbias, nbias, pd and pd_b are left to wire.
     - minor
     - The whole macro is later work.
     - later work (macro); signoff/pending
   * - S-1
     - Planning words reach the user's documents, the test program's limits are typed in several places, and three ngspice runners have three error patterns.
     - minor
     - One module (cesloadbuffer/spice.py) runs ngspice for the driver, the test program, the model bench and the crossings, with one error. The test program, the sweeps and the documents read their limits from the sign-off rows, and the function bench prints its figures without judging them. The user's documents say design target, not guaranteed and characterised corners.
     - tests/test_spice.py, tests/test_tester.py, tests/test_datasheet.py; rows iddq_out and iddq_function
   * - P-1
     - Changing the light range to normal while out tracks lands Cm1b's charge on v1, 0.22 to 0.33 V.
     - serious
     - A keeper of twelve 0.42/8 NMOS devices in series (0.6 to 4.5 MOhm) holds Cm1b's open plate at out. benches/mode_change.sp sets the plate by .ic at 0 V and at out + 0.15 V and changes light_load at 0.4 and 0.6 V into 0.3 nF. On the extracted blocks (CI run at 3b8c377) a change 1.5 ms after the start moves out by 1.40 mV at most, and one 20 us after the start by up to 0.33 V, with out back within 1% in 0.49 us. The datasheet gives the rule (before power-up, in IDDQ mode, or 1.5 ms after the release).
     - rows mode_change (2 mV), mode_recovery (1 us) and mode_kick (not guaranteed, 400 mV)
   * - P-2
     - The macro's match has no netlist for the routed controller.
     - serious
     - The macro is not built.
     - later work (macro); signoff/pending
   * - P-3
     - The light range's phase budget counted the output pole twice, and the four 18.4 pF units cannot make a Cm1a of 30 pF.
     - minor
     - The light range was sized from simulation. Cm1 is cut as 27 pF (two 96 x 70 um units) and 47 pF (two 96 x 122.5 um), because extraction adds about 3.4 pF beside Cm1a (2.24 pF of wiring, the shield's part included, and about 1.2 pF of fringe) and 30 pF would leave about 2.5 MHz at ss_cold. The switch is a 30/0.15 um low-threshold NMOS, about 100 Ohm at ss_hot, 1.62 V and 0.6 V, which also keeps it conducting through a dip to 1.2 V.
     - rows ugb_light, pm_light, gain_margin_light, settling_light and ugb_light_target (2.6 MHz at 0.1 nF), all corners, extracted
   * - P-4
     - A gate-drive fault of the Cm1 switch against pm would rerun 24 stability points on the extracted core.
     - minor
     - tests/faults/cm1_gate_inverted.patch drives the switch's gate from light_load itself in the schematic and the drawn core. It is entered against core_pm in ``signoff/core.toml`` (8 points), which it takes to 32.6 to 43.3 degrees.
     - fault cm1_gate_inverted in ``signoff/core.toml``
   * - W-6
     - On a 1 us supply ramp out stepped to 90 to 157 mV and fell back to vss before rising to inp at the release, because the v2 clamp M25 could not hold v2 below about 1 V of supply and M45 then let Cm2 pull v2 down.
     - serious
     - out is held at vss by XMH (600/0.35) while the core is held, and v2 waits on a diode that mirrors M3 at 1:6 (XM26, XM27), so M25 is removed. doc/design_notes.md (Step of out during a fast supply ramp) keeps each attempt.
     - row ramp_monotonic (1 us and 1 ms ramps and the dip, both input levels, every corner); fault out_hold_gate_to_vss
   * - W-7
     - Leaving IDDQ mode, out rose by 9 to 16 mV while held and fell back, as v1 rose through Cm1.
     - minor
     - The same hold of out.
     - row wake_monotonic (every wake-up of the function bench, by a frame and by reset)
   * - W-8
     - The ready detector had no hysteresis and released at 1.57 V at ss_cold, so a droop to 1.55 V emptied the reference and about one part in thirty would never release at 1.62 V.
     - serious
     - XM15 at 5/1.5 lowers the release, and a second copy of the chain's current (XM29, switched by XM30 on ok_int) gives about 0.1 V of hysteresis.
     - rows release_supply (every corner), release_supply_mismatch (30 samples at ss_cold, 3 sigma), hold_supply and droop_error
   * - W-9
     - A pull-down on out gated by bias_ok_b would empty the regulator's 1 nF on any drop of bias_ok, load bias_ok_b with about 1 pF and skew it against bias_ok, and had been sized on the wrong part of the kick.
     - serious
     - The hold and every clamp of the core are driven by a latch in the bias block, set by pd, by bias_up falling or by the fast comparison lost, and cleared by ok_int, and defined at power-up by XC2. XMH is sized on M3's current at six times M24's (0.84 mA at most, ss_hot, from the schematic runs that doc/design_notes.md names), L = 0.35, on Mf's return.
     - rows ramp_monotonic and wake_monotonic; held_out_peak_mv and held_idd_peak_ma printed by the start-up bench
   * - W-10
     - The plan's second way (a later join of d4, or a stronger v2 clamp) removes neither step.
     - minor
     - Dropped. The v2 diode replaces the clamp and hands over with the other holds.
     - doc/design_notes.md (Step of out during a fast supply ramp)
   * - W-11
     - The test program read out in IDDQ mode at 48 to 50 us against 100 mV, where the load alone brings it to about 88 mV, so a part whose hold is open passed.
     - minor
     - The IDDQ mode reads out 8 us after the frame against 20 mV, from LIMITS in cesloadbuffer/tester.py.
     - ``make tester``; tests/test_tester.py (an open hold's 290 mV fails)
   * - W-12
     - No bench took the supply below the detector's threshold and back in normal operation.
     - minor
     - The start-up bench dips the supply from the corner's supply to 1.2 V and back (1 us edges, 10 us low, rst_n high). The dip showed a late re-engage (55 mV above inp at ss_cold on the schematic, doc/design_notes.md), which the comparison lost in the bias block repairs.
     - rows ramp_overshoot and ramp_monotonic, and dip_overshoot and dip_monotonic (printed)
   * - C-1
     - The unity-gain bandwidth at ss_cold fell from 1.11 to 1.08 MHz with the wake-up hold, and the cause was not written down.
     - minor
     - Recorded. The fall came from the met5 shield over Cm1, which adds 2.58 pF from v1 to out, drawn before the hold; the hold devices cost about 1 kHz. The out hold leaves 1.081 MHz at ss_cold (CI run at c715fe1).
     - row ugb at ss_cold; doc/design_notes.md (Unity-gain bandwidth at ss_cold)
   * - S-2
     - README.md's Results paragraph narrated which commits the figures passed through.
     - minor
     - The run is named once, in the caption that ``make datasheet`` writes above each table, and the paragraphs say what was simulated and what is open.
     - README.md and doc/datasheet.md
   * - N-1
     - Input noise 20.7 nV/rtHz at ff, 1.62 V, 125 C, R and C low, 0.2 V input, as the pair loses headroom.
     - minor
     - Input pair and its detector copy at L = 0.27 um.
     - rows noise_inputs and noise_hot_low_supply
