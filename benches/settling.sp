* cesloadbuffer step response
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/cesloadbuffer.spice
.include ../build/tm_ctrl_gates.spice
.param vdd=1.8 cload=1n light_load=0

* supply and a 0.2 to 0.6 V step through 50 Ohm with 10 ns edges
vdd vdd 0 {vdd}
vin vin 0 pwl(0 0.2 2u 0.2 2.01u 0.6 12u 0.6 12.01u 0.2)
rin vin inp 50

.include idle_pins.inc

* range pin, tied to vdd when light_load = 1
ell light_load 0 vdd 0 {light_load}

xdut vdd 0 inp out out tm_clk tm_din tm_latch rst_n ibias_tp light_load cesloadbuffer
cl out 0 {cload}
rl out 0 25k

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(inp) v(out)
tran 5n 25u 0 5n
wrdata step.txt v(inp) v(out)
echo "rise_at = 2e-6" > step.meta
echo "fall_at = 12e-6" >> step.meta
echo "step_v = 0.4" >> step.meta
.endc
.end
