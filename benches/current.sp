* cesloadbuffer supply current
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/cesloadbuffer.spice
.include ../build/tm_ctrl_gates.spice
.param vdd=1.8 light_load=0

* supply and input
vdd vdd 0 {vdd}
vin vin 0 0.4
rin vin inp 50

.include idle_pins.inc

* range pin, tied to vdd when light_load = 1
ell light_load 0 vdd 0 {light_load}

xdut vdd 0 inp out out tm_clk tm_din tm_latch rst_n ibias_tp light_load cesloadbuffer
cl out 0 1n
rl out 0 25k

* supply current after settling
.tran 20n 40u

.control
run
meas tran idd_a avg i(vdd) from=30u to=40u
let idd_ma = -idd_a * 1e3
print idd_ma
.endc
.end
