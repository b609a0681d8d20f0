* cesloadbuffer master bias start-up on its own
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/cesloadbuffer.spice
.include ../build/tm_ctrl_gates.spice
.param vdd=1.8 ramp=1u

* supply ramp from zero
vdd vdd 0 pwl(0 0 {ramp} {vdd})

* input at mid range through 50 Ohm
vin vin 0 0.4
rin vin inp 50

* controller pins held low, rst_n too
rrst rst_n 0 1k
rclk tm_clk 0 1k
rdin tm_din 0 1k
rlat tm_latch 0 1k
rtp ibias_tp 0 1k
rll light_load 0 1k

xdut vdd 0 inp out out tm_clk tm_din tm_latch rst_n ibias_tp light_load cesloadbuffer
cl out 0 1n
rl out 0 25k

* Read the master current as the voltage across R1, whose other end is vss.
* The slow ramp ends 40 us after the supply, as in the start-up bench.
.control
set num_threads=1
save v(vdd) v(xdut.xbias.degeneration)

foreach tramp 1u 1m
  alterparam ramp=$tramp
  let tstop = $tramp + 40u
  if $tramp < 10u
    let tprint = 20n
    let tmax = 100n
  else
    let tprint = 1u
    let tmax = 2u
  end
  reset
  tran $&tprint $&tstop 0 $&tmax

  let tsettled = tstop - 5u
  .include bias_start.inc
  let degeneration_mv = 1e3 * bias_end
  print start_us degeneration_mv
end
.endc
.end
