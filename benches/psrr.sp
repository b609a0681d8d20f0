* cesloadbuffer supply rejection
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/cesloadbuffer.spice
.include ../build/tm_ctrl_gates.spice
.param vdd=1.8 vcm=0.4 light_load=0

* supply ripple and a quiet input
vdd vdd 0 dc {vdd} ac 1
vin vin 0 {vcm}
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
ac dec 20 100 1e6
meas ac supply_gain_db find vdb(out) at=10k
let psrr_10k_db = -supply_gain_db
print psrr_10k_db
.endc
.end
