# cesloadbuffer

cesloadbuffer is a low-noise unity-gain reference buffer for SKY130 at 1.8 V. It copies a reference of 0.2 to 0.6 V onto the reference node of a linear regulator, a 1 nF capacitor with 25 kOhm in parallel, at a unity-gain bandwidth of at least 1 MHz. The amplifier has three gain stages and is compensated by damping-factor control (DFCFC), after "Three-Stage Large Capacitive Load Amplifier with Damping-Factor-Control Frequency Compensation", Section III. A serial test-mode controller selects normal operation, power-down for an IDDQ screen, or the master bias current on a tester pin.

```
            pbias/nbias                                  +--------- Cm1 ---------+
  bias  ---------------+                                 |                       |
  (beta multiplier,    |        +--------------+  v1  +--+-----------+  v2  +----+---------+
   start-up, pd)       +------->| input_stage  |----->| gain_stage   |----->| output_stage |---+--> out
                                | PMOS pair    |  |   | non-inverting|  |   | PMOS pull-up |   |
   inp ------------------------>| NMOS mirror  |  |   +--------------+  |   +--------------+   |
   inn (sense) ---------------->+--------------+  |                     +-- dfc: CS + Cm2     |
                                                  +--> feedforward NMOS pull-down ------------+
  tm_clk tm_din tm_latch rst_n --> tm_ctrl (SystemVerilog) --pd, bias_en--> testmode --> ibias_tp
```

## Results

The table is build/signoff/cesloadbuffer/spec/table.md of `.ci/run` on a clean clone of the tree that holds it, run on 2026-12-24 on this machine (SIGNOFF OPEN). Every figure comes from the schematic netlists (with junction areas and estimated wire loads), because the core is not drawn yet. Rows that the specification binds on the extracted layout are therefore open, and the model and flow rows are not measured. signoff/pending lists each of them with its reason.

| Row | Limit | Worst | Unit | Where | Source |
|---|---|---|---|---|---|
| unity-gain bandwidth, 1 nF | at least 1e6 | 1.166e6 | Hz | ss_cold, 0.6 V | schematic; extracted open |
| phase margin, 0.7 to 1.3 nF | at least 45 | 62.8 | deg | ss_hot, 1.3 nF, 0.6 V | schematic; extracted open |
| gain margin, 0.7 to 1.3 nF | at least 10 | 16.1 | dB | ff_cold, 1.3 nF, 0.2 V | schematic |
| settling to 1% of 0.4 V | at most 5 | 0.83 | us | ss_cold | schematic |
| input noise at 10 kHz | at most 20 | 17.1 | nV/rtHz | ss_cold | schematic; extracted open |
| offset, 3 sigma of 30 samples | within 6 | 0.95 | mV | tt, 0.2 V | schematic |
| supply current | at most 1.2 | 0.99 | mA | tt | schematic |
| IDDQ at 125 C | at most 5 | 0.046 | uA | ff_cold | schematic |
| start-up after 90% of supply | at most 20 | 2.56 | us | ss_cold | schematic |
| tracking error, whole IP with controller | at most 4 | 0.135 (tt), 0.47 | mV | ss_cold | schematic |
| logic bench mismatches, reset test unknowns | 0, 0 | 0, 0 | | tt | RTL and gate netlist |
| model against transistors | at most 15 | unmet | % | | model not built |
| flow violations and slack | 0, at least 0 | unmet | ns | | flow not built |
| PSRR at 10 kHz (stretch) | at least 60 | 72.4 | dB | ss_cold | schematic |
| noise 10 Hz to 100 kHz (stretch) | at most 15 | 5.3 | uVrms | ss_cold | schematic |

doc/design_notes.md gives the figures at each corner against the plan's budgets, and the sizing.

![Loop gain at tt](doc/plots/tt_loop.png)
![Input noise at tt](doc/plots/tt_noise.png)

The plots are written by `make plots` (cesloadbuffer/sim.py) at tt.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp | input | reference, 0.2 to 0.6 V |
| inn | input | sense, tied to out at the load |
| out | output | buffered reference into 1 nF and 25 kOhm |
| tm_clk, tm_din, tm_latch | input | serial test-mode frame, data on the rising edge of tm_clk |
| rst_n | input | asynchronous reset to normal mode; must be low while vdd rises |
| ibias_tp | output | master bias current (about 5 uA) in bias mode, open otherwise |

A test-mode frame is eight bits, MSB first: the key 101100 and a two-bit code (00 normal, 01 IDDQ, 10 bias, 11 normal). tm_latch must be high at the clock edge that shifts in the last bit. A frame with another key loads normal mode.

## Using it

You need the tools of this machine kind on PATH: ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, Yosys, and sky130A under PDK_ROOT. The project also needs `signoff`, the project's sign-off command, which judges every bench; only its last line SIGNOFF PASS means signed off (SIGNOFF OPEN means that all that failed is on the pending list).

Set up the Python package and build the controller:

    python3 -m pip install -e '.[test]' matplotlib && make logic

Run the buffer at one corner, and the noise with its plot:

    make sim CORNER=ss TEMP=-40 VDD=1.62
    make noise

Run each block's shortest bench at the crossings of the specification's ranges (slow and cold, fast and hot at the low supply, passives against transistors). The target writes doc/crossings.md and exits with an error when a row is missed there. It takes about three minutes on three cores and is not part of CI:

    make crossings

Run the tests and sign-off as CI does:

    make test

`make test` builds everything from source, runs the measurement tests (pytest) and the logic checks, and runs `signoff run` on each configuration in signoff/. `.ci/run` installs what it needs, calls `make test` and prints signoff/pending.

## Measurement code

The benches' post scripts, the simulation driver and the plots share the measurement code in cesloadbuffer.measure. You can run a post script by hand on a run folder:

    python3 -m cesloadbuffer.post stability|settling|noise [FOLDER]

FOLDER defaults to $SIGNOFF_DIR. Each figure is printed as `name = number`. Any failure prints one line on stderr and exits with status 1, and a wrong command line exits with status 2.

| Bench | Files | Prints |
|---|---|---|
| stability | loopgain.txt (frequency, complex loopgain) | ugb_hz pm_deg gm_db |
| settling | step.txt (time, v(inp), v(out)) and step.meta | settle_us, settle_rise_us, settle_fall_us, slew_rise_vus, slew_fall_vus, overshoot_pct, overshoot_rise_pct, overshoot_fall_pct |
| noise | noise.txt (frequency, one input-referred density in V/rtHz) | vn_10k_nv vn_int_uv |

The data files are written by ngspice's wrdata with wr_singlescale and wr_vecnames set. loopgain is the loop gain T with the sign that makes the closed loop T/(1 + T), so its phase is near 0 degrees at low frequency. When the phase never reaches -180 degrees, gm_db is printed as 999 with a note on stderr, and the sweep must then reach ten times the unity-gain frequency.

step.meta holds `rise_at`, `fall_at` (seconds) and `step_v` (volts), one `key = value` a line. The record must run on after the second step for at least the time between the steps, and v(inp) must move by step_v within 10%. Settling is to 1% of step_v about the final value, which is the mean of the last 10% of each step's record, and the output must stay in that band over those 10%. Slew is taken between 20% and 80% of the swing. Overshoot is the largest excursion past the final value in the direction of the step, in percent of step_v. settle_us and overshoot_pct are the worse of the two steps. A file with fewer than 10 rows (100 for step.txt) is refused.

The simulation driver behind `make sim` and `make noise` runs the project's benches on the schematic netlists with the corner's models:

    python3 -m cesloadbuffer.sim sim --corner ss --temp -40 --vdd 1.62 [--plot STEM]
    python3 -m cesloadbuffer.sim noise [--corner tt --temp 27 --vdd 1.8] [--plot FILE]

With --plot STEM, sim also writes STEM_loop.png and STEM_step.png. It needs the controller's gate netlist from `make logic`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block, and the levels core and cesloadbuffer |
| rtl/, tb/, synth/ | tm_ctrl in SystemVerilog, its benches and its Yosys script |
| benches/ | ngspice decks of the sign-off benches |
| cesloadbuffer/ | measurement code (measure, post), the simulation driver (sim) and the crossings driver (crossings) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, test inputs in tests/cases, planted faults in tests/faults |
| doc/ | design notes, design review and plots |
