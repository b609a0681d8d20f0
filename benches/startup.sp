* cesloadbuffer bias start-up
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/cesloadbuffer.spice
.include ../build/tm_ctrl_gates.spice
.param vdd=1.8 ramp=1u level=0.2 tdip=1 trst=1 light_load=0 cload=1n

* supply ramp from zero, then a brown-out dip to 1.2 V at tdip
vdd vdd 0 pwl(0 0 {ramp} {vdd} {tdip} {vdd} {tdip + 1u} 1.2 {tdip + 11u} 1.2 {tdip + 12u} {vdd})

* input through 50 Ohm, at each end of its range in turn
vin vin 0 {level}
rin vin inp 50

* controller pins held low, rst_n until trst
vrst rst_src 0 pwl(0 0 {trst} 0 {trst + 10n} {vdd})
rrst rst_src rst_n 1k
rclk tm_clk 0 1k
rdin tm_din 0 1k
rlat tm_latch 0 1k
rtp ibias_tp 0 1k

* range pin, tied to vdd when light_load = 1
ell light_load 0 vdd 0 {light_load}

xdut vdd 0 inp out out tm_clk tm_din tm_latch rst_n ibias_tp light_load cesloadbuffer
cl out 0 {cload}
rl out 0 25k

* Read the master current as the voltage across R1, whose other end is vss.
* Each run is its own cold start, with reset between them. The controller is
* its gate netlist because an Icarus co-simulation cannot be restarted.
.control
set num_threads=1
save v(vdd) v(xdut.xbias.degeneration) v(xdut.bias_ok_b) v(inp) v(out) i(vdd)

foreach level 0.2 0.6
  alterparam level=$level

  * Ramp the supply in 1 us (run 1) and in 1 ms (run 2) with rst_n low, then
  * dip it with rst_n high (run 3).
  foreach run 1 2 3
    if $run = 1
      alterparam ramp=1u
      alterparam tdip=1
      alterparam trst=1
      let tramp = 1u
      let tstop = 41u
      let twatch = 0
    end
    if $run = 2
      alterparam ramp=1m
      alterparam tdip=1
      alterparam trst=1
      let tramp = 1m
      let tstop = 1.04m
      let twatch = 0
    end
    if $run = 3
      alterparam ramp=1u
      alterparam tdip=40u
      alterparam trst=10u
      let tramp = 1u
      let tstop = 92u
      let twatch = 51u
    end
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

    * start-up of the master bias, from the ramps alone
    if $run < 3
      .include bias_start.inc
      print start_us
    end

    * Give the peak only once out has come to inp. It is taken above inp or
    * above out's final value, whichever is higher, so an offset below inp
    * cannot make it negative.
    let above = v(out) - v(inp)
    meas tran peak_above max above from=0 to=$&tstop
    meas tran error_end avg above from=$&tsettled to=$&tstop
    if abs(error_end) < 4m
      let ramp_overshoot_mv = 1e3 * (peak_above - min(error_end, 0))
      print ramp_overshoot_mv
      if $run = 3
        let dip_overshoot_mv = ramp_overshoot_mv
        print dip_overshoot_mv
      end
    else
      echo startup: out does not reach inp by the end of run $run, so no peak is given
    end

    * Follow out's running peak from the start, or from the dip's rising edge
    * (twatch), and keep its largest fall below that peak.
    let vout = v(out)
    let tvec = time
    let n = length(tvec)
    let t_from = twatch
    let t_to = tstop
    .include running_fall.inc
    let ramp_monotonic_mv = 1e3 * fall
    print ramp_monotonic_mv
    if $run = 3
      let dip_monotonic_mv = ramp_monotonic_mv
      print dip_monotonic_mv
    end

    * Give out and the supply current while the hold is fully on (bias_ok_b
    * above 90% of the supply) from twatch. Below that, out already rises
    * with the release. The supply current bounds the hold's own current.
    let held = v(xdut.bias_ok_b) gt 0.9 * v(vdd)
    let held = held and (time ge twatch)
    let out_held = vout * held
    let idd_held = -i(vdd) * held
    meas tran out_held_max max out_held from=0 to=$&tstop
    meas tran idd_held_max max idd_held from=0 to=$&tstop
    let held_out_peak_mv = 1e3 * out_held_max
    let held_idd_peak_ma = 1e3 * idd_held_max
    print held_out_peak_mv held_idd_peak_ma
  end
end
.endc
.end
