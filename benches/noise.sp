* cesloadbuffer input noise
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/cesloadbuffer.spice
.include ../build/tm_ctrl_gates.spice
.param vdd=1.8 vcm=0.4 light_load=0

* supply and input
vdd vdd 0 {vdd}
vin vin 0 dc {vcm} ac 1
rin vin inp 50

.include idle_pins.inc

* Shunt every node with 1 TOhm to ground. At 125 C the controller's flip-flops,
* held in reset, leave nodes that only leakage defines, and without the shunt the
* operating point can fall back to a 10 us transient that leaves the DFC filter unsettled.
.option gshunt=1e-12

* range pin, tied to vdd when light_load = 1
ell light_load 0 vdd 0 {light_load}

xdut vdd 0 inp out out tm_clk tm_din tm_latch rst_n ibias_tp light_load cesloadbuffer
cl out 0 1n
rl out 0 25k

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
noise v(out) vin dec 20 1 1e6
setplot noise1
let vn = inoise_spectrum
wrdata noise.txt vn
.endc
.end
