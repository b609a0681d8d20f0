# cesloadbuffer

cesloadbuffer is a low-noise unity-gain reference buffer for SKY130 at 1.8 V. It copies a reference of 0.2 to 0.6 V onto the reference node of a linear regulator, a 1 nF capacitor with 25 kOhm in parallel, at a unity-gain bandwidth of at least 1 MHz. The amplifier has three gain stages and is compensated by damping-factor control (DFCFC), after "Three-Stage Large Capacitive Load Amplifier with Damping-Factor-Control Frequency Compensation", Section III. A serial test-mode controller selects normal operation, power-down for an IDDQ screen, or the master bias current on a tester pin.

```
                                                         +------- Cm1a --------+
                                                         +-- Cm1b -- switch ---+  (light_load)
            pbias/ncore/bias_ok                          |                       |
  bias  ---------------+                                 |                       |
  (beta multiplier,    |        +--------------+  v1  +--+-----------+  v2  +----+---------+
   start-up, ready,    +------->| input_stage  |----->| gain_stage   |----->| output_stage |---+--> out
   hold latch)                  | PMOS pair    |  |   | non-inverting|  |   | PMOS pull-up |   |
   inp ------------------------>| NMOS mirror  |  |   +--------------+  |   +--------------+   |
   inn (sense) ---------------->+--------------+  |                     +-- dfc: CS + Cm2     |
                                                  +--> feedforward NMOS pull-down ------------+
                                     bias_ok_b -----> out hold NMOS to vss ------------------+
  tm_clk tm_din tm_latch rst_n --> tm_ctrl (SystemVerilog) --pd, bias_en--> testmode --> ibias_tp
```

While the supply is too low, in IDDQ mode and after reset, the bias block's hold latch (bias_ok_b) holds the core at its operating point and drives out to vss through a 600/0.35 um NMOS. v1 is joined to the mirror's gate, d4 and g42 are precharged from it, v2 waits on a diode that mirrors M3 and the sink M24 is off. The ready detector releases the latch once the supply carries the input pair at 0.6 V input, and sets it again about 0.1 V lower or as soon as the bias loses its current. out then rises to inp in one monotonic step without overshoot, on power-up, after each wake-up and after a brown-out. doc/design_notes.md (Wake-up and power-up) describes the hold.

light_load high opens Cm1b (47 pF of Cm1's 74 pF) through an NMOS switch, so the bandwidth into 0.1 to 0.3 nF rises to about 3 to 5 MHz. A keeper of a few MOhm holds the open plate at out. Change light_load before power-up, in IDDQ mode, or 1.5 ms or more after the release (doc/datasheet.md, Load ranges).

## Results

Every row of the specification and every design target is simulated by signoff at the four characterised corners. The core, the bias block and the test-mode block are drawn, so the whole-IP benches simulate their capacitance-only extractions by Magic, with the controller as its gate netlist or its RTL under co-simulation. The device budgets of signoff/budgets.toml are read on the schematic. signoff/core.toml, signoff/bias.toml, signoff/testmode.toml and signoff/budgets.toml must end SIGNOFF PASS, and signoff/cesloadbuffer.toml ends SIGNOFF OPEN while signoff/pending lists open items. These are the fall of out on a 1 us supply ramp into 0.1 nF with light_load high and its peak after a dip to 1.2 V at ff_cold, the whole macro, the offset without mismatch at four crossings outside the characterised corners, the drop at M24's worst finger against its budget of 0.3 mV, and the planted start-up fault, which the drawn bias block no longer shows. Each stands there with its reason.

"Extracted" means that the run simulated the capacitance-only extractions of the three drawn blocks. Where a bench simulates the controller's gate netlist, signoff's own table marks its rows "met on the schematic", because it reads the standard cells as schematics; each run's cells.spice holds the blocks as extracted by Magic. "Schematic" means the netlists of every block, with junction areas.

<!-- results begin -->
The table below is written by `make datasheet` (cesloadbuffer/datasheet.py) from the sign-off values of the .ci/run of 2026-12-26 at 956abc2 on a clean clone with an empty HOME (3487 s, exit 0).

| Row | Limit | Worst | Unit | Where | Source |
|---|---|---|---|---|---|
| unity-gain bandwidth, 1 nF | at least 1 | 1.08 | MHz | ss_cold cload=1n vcm=0.6 | extracted |
| unity-gain bandwidth, light load, 0.1 and 0.3 nF | at least 1 | 2.85 | MHz | ss_cold cload=0.3n light_load=1 vcm=0.6 | extracted |
| unity-gain bandwidth, light load, 0.1 nF (design target) | at least 2.6 | 2.85 | MHz | ss_cold cload=0.1n light_load=1 vcm=0.6 | extracted |
| phase margin, 0.7 to 1.3 nF | at least 45 | 64.6 | deg | ff_cold cload=1.3n vcm=0.2 | extracted |
| phase margin, 0.3 and 0.5 nF | at least 45 | 74.6 | deg | ff_cold cload=0.5n vcm=0.2 | extracted |
| phase margin, light load, 0.1 and 0.3 nF | at least 45 | 57.7 | deg | ff_cold cload=0.3n light_load=1 vcm=0.2 | extracted |
| phase margin of the drawn core alone, 1.3 nF | at least 45 | 64.6 | deg | ff_cold cload=1.3n vcm=0.2 | extracted, core.toml |
| gain margin, 0.7 to 1.3 nF | at least 10 | 16.1 | dB | ff_cold cload=1.3n vcm=0.2 | extracted |
| gain margin, light load, 0.1 and 0.3 nF | at least 10 | 11.9 | dB | ff_cold cload=0.3n light_load=1 vcm=0.2 | extracted |
| settling to 1% of a 0.4 V step | at most 5 | 0.859 | us | ss_cold | extracted |
| settling to 1% of a 0.4 V step, light load, 0.1 nF | at most 5 | 0.356 | us | ss_cold cload=0.1n light_load=1 | extracted |
| overshoot of either step, 0.7 to 1.3 nF (design target) | at most 10 | 7.53 | % | ff_cold cload=1.3n | extracted |
| input noise at 10 kHz, input at 0.4 V | at most 20 | 17.1 | nV/rtHz | ss_cold | extracted |
| input noise at 10 kHz, input at 0.2 and 0.6 V (design target) | at most 20 | 17.3 | nV/rtHz | ss_cold vcm=0.6 | extracted |
| input noise at 10 kHz, ff, 1.62 V, 125 C, R and C low (design target) | at most 20 | 16.8 | nV/rtHz | ff_cold temp=125 vcm=0.2 vdd=1.62 | extracted |
| input noise, 10 Hz to 100 kHz, input at 0.4 V (not guaranteed) | at most 15 | 5.22 | uVrms | ss_cold | extracted |
| offset, 3 sigma of 30 samples | within 6 | -0.940 | mV | tt vcm=0.2, 3sigma of 30 samples | extracted |
| offset without mismatch (design target) | within 0.5 | 0.357 | mV | ss_cold vcm=0.6 | extracted |
| supply rejection at 10 kHz, input at 0.4 V (not guaranteed) | at least 60 | 71.2 | dB | ss_cold | extracted |
| supply current, normal mode | at most 1.2 | 1.04 | mA | tt | extracted |
| supply current, normal mode, every characterised corner (not guaranteed) | at most 1.2 | 1.09 | mA | ss_hot | extracted |
| supply current, IDDQ mode, 125 C | at most 5 | 0.211 | uA | ss_hot temp=125 | extracted |
| supply current, IDDQ mode, 125 C, drawn test-mode block alone | at most 5 | 0.122 | uA | ss_hot temp=125 | extracted, testmode.toml |
| start-up after 90% of the supply | at most 20 | 1.43 | us | ss_cold | extracted |
| start-up of the drawn bias block alone, 1 us and 1 ms ramps | at most 20 | 1.36 | us | ss_cold | extracted, bias.toml |
| tracking error, whole IP with controller, tt row | at most 4 | 0.107 | mV | tt | extracted |
| tracking error, whole IP with controller | at most 4 | 0.448 | mV | ss_hot | extracted |
| output in IDDQ mode, whole IP with controller (design target) | at most 20 | 0.00033 | mV | ss_hot | extracted |
| supply current in IDDQ mode, whole IP with controller (design target) | at most 5 | 0.199 | uA | ss_hot | extracted |
| peak of out after leaving IDDQ mode (design target) | at most 40 | 1.90 | mV | ff_cold | extracted |
| peak of out above inp over the supply ramps and a dip (design target) | at most 40 | 22.3 | mV | ff_cold | extracted |
| fall of out below its peak over the supply ramps and a dip (design target) | at most 10 | 6.45 | mV | ss_cold | extracted |
| fall of out below its peak after leaving IDDQ mode (design target) | at most 10 | 3.14 | mV | ss_cold | extracted |
| peak of out above inp over the supply ramps and a dip, light load, 0.1 nF (design target) | at most 40 | 50.7 | mV | ff_cold cload=0.1n light_load=1 | extracted |
| fall of out below its peak over the supply ramps and a dip, light load, 0.1 nF (design target) | at most 10 | 47.8 | mV | ss_cold cload=0.1n light_load=1 | extracted |
| peak of out after leaving IDDQ mode, light load, 0.1 nF (design target) | at most 40 | 1.97 | mV | ss_hot cload=0.1n light_load=1 | extracted |
| fall of out below its peak after leaving IDDQ mode, light load, 0.1 nF (design target) | at most 10 | 2.33 | mV | tt cload=0.1n light_load=1 | extracted |
| tracking error, whole IP with controller, light load, 0.1 nF (design target) | at most 4 | 0.542 | mV | ss_cold cload=0.1n light_load=1 | extracted |
| move of out when light_load changes 1.5 ms after the start, 0.3 nF (design target) | at most 2 | 1.40 | mV | ss_hot | extracted |
| recovery of out to 1% after light_load changes, 0.3 nF (design target) | at most 1 | 0.485 | us | ss_hot | extracted |
| move of out when light_load goes low 20 us after the start, 0.3 nF (not guaranteed) | at most 400 | 335 | mV | ss_hot | extracted |
| supply at which the core is released, slow ramp (design target) | at most 1.6 | 1.55 | V | ss_cold level=0.6 | extracted |
| supply at which the core is released, 3 sigma of 30 samples (design target) | at most 1.6 | 1.58 | V | ss_cold level=0.6, 3sigma of 30 samples | extracted |
| supply at which the hold re-engages, slow fall (design target) | at most 1.52 | 1.45 | V | ss_cold level=0.2 | extracted |
| move of out through a droop to 1.55 V (design target) | at most 10 | 0.277 | mV | ff_cold | extracted |
| peak of out above inp after a dip to 1.2 V (not guaranteed) | at most 40 | 22.3 | mV | ff_cold | extracted |
| fall of out below its peak after a dip to 1.2 V (not guaranteed) | at most 10 | 3.15 | mV | ff_cold | extracted |
| tester-pin current, bias mode (design target) | 3 to 8 | 3.53 | uA | ss_cold | extracted |
| tester-pin current after bias mode (design target) | at most 0.1 | 1.2e-05 | uA | ss_hot | extracted |
| model against transistors, unity-gain bandwidth | at most 15 | 0.446 | % | ss_hot | model and extracted |
| gain margin of the model, 1 nF (design target) | at least 10 | 17.1 | dB | ff_cold | model |
| model against transistors, phase margin, 1 nF (design target) | at most 3 | 0.883 | deg | ss_hot | model and extracted |
| model against transistors, gain margin, 1 nF (design target) | at most 1.5 | 0.174 | dB | ss_hot | model and extracted |
| model against transistors, unity-gain bandwidth, light load, 0.1 nF (design target) | at most 15 | 2.20 | % | ss_hot | model and extracted |
| gm3 + gmf2 at ss_hot (design target) | at least 16.3 | 17.7 | mS | ss_hot cload=1n vcm=0.2 | schematic, budgets.toml |
| gm2 against gm4 (design target) | at least 1 | 3.00 |  | ss_cold cload=1n vcm=0.6 | schematic, budgets.toml |
| input pair headroom at 0.2 V (design target) | at least 0.05 | 0.115 | V | ss_hot cload=1n vcm=0.2 | schematic, budgets.toml |
| controller bench mismatches | at most 0 | 0 |  | tt | RTL and gate netlist |
| controller reset test, unknown outputs | at most 0 | 0 |  | tt | RTL and gate netlist |
| controller routing, antenna and open violations | at most 0 | 0 |  | tt | routed controller |
| controller slack, slow corner, 5% derate | at least 0 | 0.230 | ns | tt | routed controller |
| controller slack, fast corner, 5% derate | at least 0 | 0.117 | ns | tt | routed controller |
<!-- results end -->

The drawn core is 393.0 x 205.5 um (core.area_um2 = 80,762), the bias block 267.6 x 86.5 um (bias.area_um2 = 23,145) and the test-mode block 26.3 x 27.2 um (testmode.area_um2 = 715). Each passes KLayout's DRC deck, Magic's full rules and the layout-versus-schematic match. doc/design_notes.md gives the figures at each corner against the design budgets, the sizing, the layouts and an RC extraction of the core, and doc/crossings.md the crossings of the ranges.

![Drawn core](doc/plots/core_layout.png)
![Drawn bias block](doc/plots/bias_layout.png)
![Loop gain at tt](doc/plots/tt_loop.png)
![Input noise at tt](doc/plots/tt_noise.png)

`make layout-plot` writes the layout pictures. The loop-gain and noise plots are written by `make plots` (cesloadbuffer/sim.py) at tt on the schematic netlists.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp | input | reference, 0.2 to 0.6 V |
| inn | input | sense, tied to out at the load |
| out | output | buffered reference into 1 nF and 25 kOhm, or 0.1 to 0.3 nF with light_load high |
| light_load | input | load range, low for 0.7 to 1.3 nF and high for 0.1 to 0.3 nF, tied or driven (no pull-down) |
| tm_clk, tm_din, tm_latch | input | serial test-mode frame, data on the rising edge of tm_clk |
| rst_n | input | asynchronous reset to normal mode; must be low while vdd rises |
| ibias_tp | output | master bias current (about 5 uA) in bias mode, open otherwise |

A test-mode frame is eight bits, MSB first: the key 101100 and a two-bit code (00 normal, 01 IDDQ, 10 bias, 11 normal). tm_latch must be high at the clock edge that shifts in the last bit. A frame with another key loads normal mode.

## Using it

You need the tools of this machine kind on PATH: ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, Yosys, Magic, KLayout, OpenVAF, OpenROAD with OpenROAD-flow-scripts under FLOW_HOME, a Python with the klayout module in PYTHON_EXE, and sky130A under PDK_ROOT. The project also needs `signoff`, the project's sign-off command, which judges every bench; only its last line SIGNOFF PASS means signed off (SIGNOFF OPEN means that all that failed is on the pending list).

Set up the Python package and build the controller:

    python3 -m pip install -e '.[test]' matplotlib && make logic

Run the buffer at one corner, and the noise with its plot:

    make sim CORNER=ss_cold
    make noise CORNER=ss_cold

CORNER names one of the characterised corners, which sets the process, R and C, temperature and supply:

| Corner | Process | R and C | Temperature (C) | Supply (V) |
|---|---|---|---|---|
| tt | tt | typical | 27 | 1.8 |
| ss_hot | ss | high | 125 | 1.62 |
| ss_cold | ss | high | -40 | 1.62 |
| ff_cold | ff | low | -40 | 1.98 |

CORNER can also be a process (tt, ss, ff, sf or fs), which runs at 27 C and 1.8 V with R and C high for ss, low for ff and typical for sf and fs, as the characterised corners pair them. TEMP (-40 to 125 C), VDD (1.62 to 1.98 V) and RC (typical, high or low) override what the corner sets, and make passes them on only when you give them:

    make sim CORNER=ss TEMP=-40 VDD=1.62
    make sim CORNER=ss_hot RC=typical

Each run first prints its condition with the R and C that it used on stderr (for example `cesloadbuffer.sim: sim at ss, R and C high, -40 C, 1.62 V`). The decks include the kit's parameter, corner and rescap files for that process and R and C, as the sign-off run decks do, because the kit's .lib sections load nominal R and C at every process.

Draw the core, the bias block and the test-mode block into build/gds with their pictures, and check a layout against its schematic in seconds:

    make layout layout-plot
    signoff extract signoff/core.toml core
    signoff extract signoff/bias.toml bias
    signoff extract signoff/testmode.toml testmode

Run the offset and the output stage's transconductance on an RC extraction of the core (about 30 minutes on 8 cores, not part of CI):

    make rc-check

Run each block's shortest bench at the crossings of the specification's ranges (slow and cold, fast and hot, passives against transistors), the noise and supply rejection at 0.2 and 0.6 V input, and the supply current at each crossing on the extracted blocks. The target writes doc/crossings.md and doc/crossings.csv, from which the datasheet takes the supply current's maximum, and exits with an error when a row is missed there. A row that is not guaranteed is shown as over when it misses its limit, and fails nothing. It is not part of CI, and takes about 14 minutes with six jobs:

    make crossings CROSSINGS_JOBS=6

While you work on one case, you can run some crossings alone with --only, once for each. The report then holds those crossings alone, so rerun the whole set before the report is committed:

    python3 -m cesloadbuffer.crossings --only ff_hot_rc_low --only ff_hot_1v62_rc_low

Place and route the controller with the stock OpenROAD flow (about 80 s on 2 cores, results in build/flow). `make flow` prints the routing, antenna and unrouted-net violations and the worst derated slack at the slow and fast Liberty corners, which the sign-off bench flow judges:

    make flow

Run the tests and sign-off as CI does:

    make test

`make test` builds everything from source, the three layouts included, runs the measurement tests (pytest), the logic checks and the test program in its three modes and the light range at tt, and runs `signoff run` on each configuration in signoff/: bias.toml (the drawn bias block alone, with DRC, the match and bias_startup), budgets.toml (device figures on the schematic), cesloadbuffer.toml (every row of the specification and the design targets on the whole IP with the three extracted blocks), core.toml (the drawn core alone, with DRC, the match and core_pm) and testmode.toml (the drawn test-mode block alone, with DRC, the match and testmode_iddq). `.ci/run` installs what it needs, calls `make test` and prints signoff/pending.

## Test program

The test program runs the whole IP on transistors as a production tester drives it, and judges each figure against its datasheet limit. Its deck holds the schematic netlists of the core, bias and testmode, the controller as its gate netlist (build/tm_ctrl_gates.spice from `make logic`) and the kit's models at the chosen corner. Run one mode, or every mode and the light range in turn:

    python3 -m cesloadbuffer.tester --mode normal|iddq|bias [--corner tt] [--temp 27] [--vdd 1.8] [--rc typical]
    python3 -m cesloadbuffer.tester --mode normal --light-load [--corner tt] ...
    make tester CORNER=ss_hot

--corner, --temp, --vdd and --rc take the corners and values of `make sim` (CORNER, TEMP, VDD and RC above). --light-load runs normal mode in the light range, with light_load tied high and 0.1 nF with 25 kOhm in place of 1 nF. It is refused in the other modes, because into 0.1 nF the load alone would take out below the IDDQ limit and the screen could not find an open hold. Each run writes its deck (tester.sp), .spiceinit and ngspice log (tester.log) into its own folder, build/tester/MODE_PROCESS_rcRC_TEMPC_VDDV (for example build/tester/iddq_tt_rctypical_27C_1.8V, or normal_light_tt_rctypical_27C_1.8V for the light range), so a characterised corner and the same condition given as a process share one folder. `make tester` runs the three modes and then normal mode with --light-load, and `make test` runs them at tt.

The deck ramps vdd in 1 us with rst_n low and releases rst_n at 2 us. The mode's frame (benches/tm_frame.inc) starts at 2.5 us, so the mode is loaded at 10 us. Every digital pin is driven through 1 kOhm with 1 ns edges, the input through 50 Ohm, and ibias_tp is held at 0.9 V through 1 kOhm. light_load is tied to vss, or to vdd with --light-load, and the output drives 1 nF (0.1 nF with --light-load) in parallel with 25 kOhm. Each figure is the average over a window of the transient, with the same windows and rows in both ranges:

| Mode | Figure | Window (us) | Row |
|---|---|---|---|
| normal | tracking error, abs(out - inp), input at 0.4 V | 20 to 26 | function |
| normal | tracking error, input at 0.2 V | 28 to 34 | function |
| normal | tracking error, input at 0.6 V | 36 to 42 | function |
| normal | supply current, input at 0.4 V | 20 to 26 | supply_current |
| normal | tester-pin current | 20 to 26 | tester_current_off |
| iddq | supply current | 48 to 50 | iddq |
| iddq | output voltage, abs(out) | 17.5 to 18.5 | iddq_out |
| bias | tester-pin current | 20 to 26 | tester_current |
| bias | tracking error, input at 0.4 V | 20 to 26 | function |

The program reads each limit from the row named in the table, in signoff/cesloadbuffer.limits.toml (the specification's rows) or signoff/cesloadbuffer.toml (the design targets), so it judges by the same limits as sign-off. doc/datasheet.md (Production test) lists them. After the bias starts and after each input step, the DFC filter rings with a period of about 6 us, so each window of the normal and bias modes spans one period and starts at least 2 us after a step. The IDDQ mode reads out 8 us after the frame loads the mode, where the hold has taken it to vss and the load alone would leave about 0.29 V, so a part whose hold is open fails. Its supply current is read at 48 to 50 us, once the output and the supply have settled.

The supply current's row holds at the corner tt alone (tt, R and C typical, 27 C, 1.8 V), as in the specification, so at any other condition the program prints that figure as not judged. On the schematic it reaches 1.265 mA at ss, 1.62 V and 125 C, as doc/design_notes.md (Test program) explains. Every other limit is judged at every condition.

The first line of the table names the mode, the range, the load and the condition. At tt, 27 C and 1.8 V on the schematic netlists, normal mode prints in each range:

    cesloadbuffer tester, normal mode, light_load low, 1 nF and 25 kOhm, tt, R and C typical, 27 C, 1.8 V
    Figure                    Value  Unit  Limit              Result
    tracking error at 0.4 V   0.079  mV    at most 4          PASS
    tracking error at 0.2 V   0.083  mV    at most 4          PASS
    tracking error at 0.6 V   0.130  mV    at most 4          PASS
    supply current            1.038  mA    at most 1.2 at tt  PASS
    tester-pin current       0.0000  uA    at most 0.1        PASS
    normal mode: PASS

    cesloadbuffer tester, normal mode, light_load high, 0.1 nF and 25 kOhm, tt, R and C typical, 27 C, 1.8 V
    Figure                    Value  Unit  Limit              Result
    tracking error at 0.4 V   0.072  mV    at most 4          PASS
    tracking error at 0.2 V   0.214  mV    at most 4          PASS
    tracking error at 0.6 V   0.070  mV    at most 4          PASS
    supply current            1.037  mA    at most 1.2 at tt  PASS
    tester-pin current       0.0000  uA    at most 0.1        PASS
    normal mode: PASS

The table goes to stdout, and progress and errors go to stderr. Any status other than 0 and 1 comes with one line on stderr that names the fault.

| Exit status | Meaning |
|---|---|
| 0 | every figure was read and passes |
| 1 | every figure was read, and at least one is outside its limit (FAIL) |
| 2 | wrong command line: unknown mode, corner or R and C, temperature or supply out of range, --light-load outside normal mode |
| 3 | the test could not be run or read: ngspice, the PDK, the gate netlist or a limit's row is missing, ngspice exited with an error, or the log lacks a figure, holds a garbled or non-finite one, reports an error or stops before the end of the transient |

At tt a mode takes 5 to 6 s on one core.

## Behavioural model

models/cesloadbuffer.va is the DFCFC equivalent circuit in Verilog-A for OpenVAF, and doc/datasheet.md describes it. `make model` compiles it to build/model/cesloadbuffer.osdi.

The sign-off bench model (`python3 -m cesloadbuffer.model bench`, a command bench of signoff/cesloadbuffer.toml) runs at each corner in its own $SIGNOFF_DIR. benches/model_core.sp characterises the extracted core with bias and testmode: the operating point, the admittances between inp, v1, v2, d4 and out at 1 kHz, 1 MHz and 10 MHz with every other node held through 1 F, the tail current with v1 held and the input 0.3 V off balance, the loop gain broken at inn, and the closed-loop input noise. The script turns these into the model's parameters (the model card model_params.sp, and model_params.json), compiles the model, and runs benches/model_loop.sp for the model's loop gain and noise. It prints, among others:

| Figure | Meaning | Row |
|---|---|---|
| ugb_error_pct | model's unity-gain frequency against the transistors', 1 nF, 0.4 V input | model_agreement, at most 15 |
| gm_db | model's gain margin | model_gain_margin (design target), at least 10 |
| pm_deg, transistor_pm_deg | phase margins of the model and the transistors | |
| vn_10k_nv, transistor_vn_10k_nv | input noise at 10 kHz of both | |

The planted fault tests/faults/dfc_cm2_to_vss.patch returns Cm2 to vss in the schematic and the layout alike, and must fail model_gain_margin.

`make sweeps` runs the model bench at the four corners through `signoff sim`, then the model alone with loads from 0.1 to 1.5 nF (loop gain, 0.4 V steps) and the noise from 1 Hz to 1 MHz. It writes doc/sweeps.md and doc/plots/sweep_*.png, failed points included, and takes about 80 s on 4 cores. CI does not run it.

## Datasheet

doc/datasheet.md is the user guide. Its tables of electrical characteristics, load ranges and supply events, and the Results table above, are written by `make datasheet RUN="..."` (cesloadbuffer/datasheet.py) from build/signoff/*/spec/values.csv of the last sign-off run, and RUN names that run in both notes.

The supply current's row also takes the current at every crossing from doc/crossings.csv, and its note names that run. `make datasheet` stops with an error when that file is missing, lacks a crossing or holds a current that was not read, so run `make crossings` over every crossing first.

## Measurement code

The benches' post scripts, the simulation driver and the plots share the measurement code in cesloadbuffer.measure. You can run a post script by hand on a run folder:

    python3 -m cesloadbuffer.post stability|settling|noise [FOLDER]

FOLDER defaults to $SIGNOFF_DIR. Each figure is printed as `name = number`. Any failure prints one line on stderr and exits with status 1, and a wrong command line exits with status 2.

| Bench | Files | Prints |
|---|---|---|
| stability | loopgain.txt (frequency, complex loopgain) | ugb_hz (first fall of \|T\| through 1), pm_deg (worst unity crossing), gm_db |
| settling | step.txt (time, v(inp), v(out)) and step.meta | settle_us, settle_rise_us, settle_fall_us, slew_rise_vus, slew_fall_vus, overshoot_pct, overshoot_rise_pct, overshoot_fall_pct |
| noise | noise.txt (frequency, one input-referred density in V/rtHz) | vn_10k_nv vn_int_uv |

The data files are written by ngspice's wrdata with wr_singlescale and wr_vecnames set. loopgain is the loop gain T with the sign that makes the closed loop T/(1 + T), so its phase is near 0 degrees at low frequency. A loop of the right sign starts between 0 degrees (finite gain) and -90 degrees (an integrator), less the lag of its higher poles. A loop whose phase at the lowest frequency lies outside -135 to +45 degrees has the wrong sign (inp and inn swapped) and is refused. The window is centred on -45 degrees rather than 0, because an integrator of either sign sits on the edge of ±90 degrees. When |T| crosses 1 more than once, pm_deg is the least of 180 degrees plus the phase over every crossing, falling or rising, and a note on stderr gives its frequency. ugb_hz is then the first frequency where |T| falls through 1, which is the conservative reading against the specification's minimum bandwidth. When the phase never reaches -180 degrees, gm_db is printed as 999 with a note on stderr, and the sweep must then reach ten times the unity-gain frequency.

step.meta holds `rise_at`, `fall_at` (seconds) and `step_v` (volts), one `key = value` a line. The record must run on after the second step for at least the time between the steps, and v(inp) must move by step_v within 10%. Settling is to 1% of step_v about the final value, which is the mean of the last 10% of each step's record, and the output must stay in that band over those 10%. Slew is taken between 20% and 80% of the swing. Overshoot is the largest excursion past the final value in the direction of the step, in percent of step_v. settle_us and overshoot_pct are the worse of the two steps. A file with fewer than 10 rows (100 for step.txt) is refused.

The simulation driver behind `make sim` and `make noise` runs the project's benches on the schematic netlists with the corner's models:

    python3 -m cesloadbuffer.sim sim [--corner ss_cold] [--temp -40] [--vdd 1.62] [--rc high] [--light-load] [--plot STEM]
    python3 -m cesloadbuffer.sim noise [--corner tt] [--temp 27] [--vdd 1.8] [--rc typical] [--plot FILE]

The options take the corners and values of `make sim`, and the runs go to build/sim/PROCESS_rcRC_TEMPC_VDDV. With --plot STEM, sim also writes STEM_loop.png (0.7, 1 and 1.3 nF) and STEM_step.png. With --light-load, sim runs with light_load = 1 into 0.1 nF in build/sim/light_PROCESS_rcRC_TEMPC_VDDV, and its loop plot holds 0.1 and 0.3 nF. `make plots` writes doc/plots/tt_light_loop.png that way. It needs the controller's gate netlist from `make logic`.

Before each ngspice run the driver removes the files that the bench writes (loopgain.txt, step.txt, step.meta or noise.txt) and its log. A run whose ngspice writes nothing therefore fails with one line on stderr and status 1, rather than printing the figures of the run before. A wrong command line exits with status 2.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block, and the levels core and cesloadbuffer |
| rtl/, tb/, synth/ | tm_ctrl in SystemVerilog, its benches and its Yosys script |
| flow/ | the controller's OpenROAD flow settings, constraints, driver script and final report |
| layout/ | one klayout.db script a drawn block (core, bias, testmode), their drawing primitives (draw.py) and the picture script |
| models/ | the Verilog-A model |
| benches/ | ngspice decks of the sign-off benches |
| cesloadbuffer/ | measurement code (measure, post), the corners, conditions and sign-off rows (project), the ngspice runner (spice), the simulation driver (sim), the crossings driver (crossings), the test program (tester), the model bench and sweeps (model, sweeps) and the datasheet tables (datasheet) |
| signoff/ | the sign-off configurations, the specification's limits and the pending list |
| scripts/ | the controller's netlist converter, its bench script and the RC extraction check |
| tests/ | pytest tests, test inputs in tests/cases, planted faults in tests/faults |
| doc/ | datasheet, design notes, design review, model sweeps, crossings and plots |
