* cesloadbuffer supply droop
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/cesloadbuffer.spice
.include ../build/tm_ctrl_gates.spice
.param vdd=1.8 level=0.2 light_load=0

* supply up in 1 us, then down to 1.55 V at 40 us in 10 us, 20 us there, back in 10 us
vdd vdd 0 pwl(0 0 1u {vdd} 40u {vdd} 50u 1.55 70u 1.55 80u {vdd})

* input through 50 Ohm, at each end of its range in turn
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

* Take out's largest move from its value just before the droop, until 40 us
* after the supply is back.
.control
set num_threads=1
save v(vdd) v(out)

foreach level 0.2 0.6
  alterparam level=$level
  reset
  tran 20n 120u 0 100n
  meas tran out_before avg v(out) from=35u to=40u
  let move = abs(v(out) - out_before)
  meas tran move_max max move from=40u to=120u
  let droop_error_mv = 1e3 * move_max
  print droop_error_mv
end
.endc
.end
