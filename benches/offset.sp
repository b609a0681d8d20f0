* cesloadbuffer input offset
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/cesloadbuffer.spice
.include ../build/tm_ctrl_gates.spice
.param vdd=1.8 vcm=0.4 light_load=0

* supply and input
vdd vdd 0 {vdd}
vin vin 0 {vcm}
rin vin inp 50

.include idle_pins.inc

* range pin, tied to vdd when light_load = 1
ell light_load 0 vdd 0 {light_load}

xdut vdd 0 inp out out tm_clk tm_din tm_latch rst_n ibias_tp light_load cesloadbuffer
cl out 0 1n
rl out 0 25k

* settled output against the input
.tran 0.5u 40u

.control
run
let diff = v(out) - v(inp)
meas tran offset_v avg diff from=30u to=40u
meas tran out_drift_v pp v(out) from=30u to=40u
let offset_mv = offset_v * 1e3
print offset_mv
.endc
.end
