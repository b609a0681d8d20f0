* cesloadbuffer release and hold on a slow supply ramp
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/cesloadbuffer.spice
.include ../build/tm_ctrl_gates.spice
.param vdd=1.8 level=0.2 light_load=0

* supply to 1.2 V in 10 us, on to 1.8 V in 200 us, to the corner's supply,
* and from there down to 0.9 V in 300 us
vdd vdd 0 pwl(0 0 10u 1.2 210u 1.8 230u {vdd} 260u {vdd} 560u 0.9)

* input through 50 Ohm
vin vin 0 {level}
rin vin inp 50

* controller pins held low, rst_n too
rrst rst_n 0 1k
rclk tm_clk 0 1k
rdin tm_din 0 1k
rlat tm_latch 0 1k
rtp ibias_tp 0 1k

* range pin, tied to vdd when light_load = 1
ell light_load 0 vdd 0 {light_load}

xdut vdd 0 inp out out tm_clk tm_din tm_latch rst_n ibias_tp light_load cesloadbuffer
cl out 0 1n
rl out 0 25k

* Take the supply where bias_ok crosses half of it, up on the ramp from
* 1.2 V and down on the fall.
.control
set num_threads=1
save v(vdd) v(xdut.bias_ok) v(out)
tran 1u 560u 0 4u
let ok_margin = v(xdut.bias_ok) - 0.5 * v(vdd)
meas tran t_release when ok_margin=0 rise=1 td=10u
meas tran t_hold when ok_margin=0 fall=1 td=260u
meas tran release_supply_v find v(vdd) at=$&t_release
meas tran hold_supply_v find v(vdd) at=$&t_hold
print release_supply_v hold_supply_v
.endc
.end
