* cesloadbuffer bias start-up
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/cesloadbuffer.spice
.include ../build/tm_ctrl_gates.spice
.param vdd=1.8 ramp=1u level=0.2

* supply ramp from zero
vdd vdd 0 pwl(0 0 {ramp} {vdd})

* input through 50 Ohm, at each end of its range in turn
vin vin 0 {level}
rin vin inp 50

* controller pins held low, rst_n too
rrst rst_n 0 1k
rclk tm_clk 0 1k
rdin tm_din 0 1k
rlat tm_latch 0 1k
rtp ibias_tp 0 1k

xdut vdd 0 inp out out tm_clk tm_din tm_latch rst_n ibias_tp cesloadbuffer
cl out 0 1n
rl out 0 25k

* Read the master current as the voltage across R1, whose other end is vss.
* Each ramp is its own cold start, with reset between them. The controller is
* its gate netlist because an Icarus co-simulation cannot be restarted.
.control
set num_threads=1
save v(vdd) v(xdut.xbias.degeneration) v(inp) v(out)

foreach level 0.2 0.6
  alterparam level=$level

  * ramp the supply in 1 us, then in 1 ms; each run ends 40 us after its ramp
  foreach ramp 1u 1m
    alterparam ramp=$ramp
    let tramp = $ramp
    let tstop = tramp + 40u
    let tsettled = tstop - 5u
    * print step and largest time step of each run
    if tramp < 10u
      let tprint = 20n
      let tmax = 100n
    else
      let tprint = 1u
      let tmax = 2u
    end
    reset
    tran $&tprint $&tstop 0 $&tmax
    meas tran vdd_end find v(vdd) at=$&tsettled
    let vdd_90 = 0.9 * vdd_end
    meas tran supply_up when v(vdd)=$&vdd_90 rise=1
    meas tran bias_end avg v(xdut.xbias.degeneration) from=$&tsettled to=$&tstop
    let bias_90 = 0.9 * bias_end
    * Hold the target at 15 mV (about 1 uA) or more, so a dead bias gives no crossing.
    if bias_90 < 15m
      let bias_90 = 15m
    end
    meas tran bias_up when v(xdut.xbias.degeneration)=$&bias_90 rise=last
    let start_us = (bias_up - supply_up) * 1e6
    if start_us < 0
      let start_us = 0
    end
    print start_us

    * Give the peak only once out has come to inp. It is taken above inp or
    * above out's final value, whichever is higher, so an offset below inp
    * cannot make it negative.
    let above = v(out) - v(inp)
    meas tran peak_above max above from=0 to=$&tstop
    meas tran error_end avg above from=$&tsettled to=$&tstop
    if abs(error_end) < 4m
      let ramp_overshoot_mv = 1e3 * peak_above
      if error_end < 0
        let ramp_overshoot_mv = 1e3 * (peak_above - error_end)
      end
      print ramp_overshoot_mv
    else
      echo startup: out does not reach inp by the end of the $ramp supply ramp, so no peak is given
    end
  end
end
.endc
.end
