* cesloadbuffer range change
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/cesloadbuffer.spice
.include ../build/tm_ctrl_gates.spice
.param vdd=1.8 level=0.4 plate=0 from_light=1 ttoggle=20u

* supply and input
vdd vdd 0 {vdd}
vin vin 0 {level}
rin vin inp 50

.include idle_pins.inc

* range pin, from the light range to the normal one at ttoggle, or back
vll light_load 0 pwl(0 {from_light * vdd} {ttoggle} {from_light * vdd} {ttoggle + 10n} {(1 - from_light) * vdd})

xdut vdd 0 inp out out tm_clk tm_din tm_latch rst_n ibias_tp light_load cesloadbuffer
cl out 0 0.3n
rl out 0 25k

* Cm1b's open plate at the operating point, at 0 V or 0.15 V above out
.ic v(xdut.xcore.cm1b)={plate}

* Change the range 20 us after the start, before the keeper has brought the
* plate to out (runs 1 and 2), and 1.5 ms after it, once it has (run 3). Run 4
* goes from the normal range to the light one, with the closed switch's plate
* at out.
.control
set num_threads=1
save v(out) v(xdut.xcore.cm1b) v(xdut.xcore.v1)

foreach level 0.4 0.6
  alterparam level=$level
  foreach run 1 2 3 4
    if $run = 1
      alterparam plate=0
      alterparam from_light=1
      alterparam ttoggle=20u
      let toggle = 20u
    end
    if $run = 2
      let above = $level + 0.15
      alterparam plate=$&above
      alterparam from_light=1
      alterparam ttoggle=20u
      let toggle = 20u
    end
    if $run = 3
      alterparam plate=0
      alterparam from_light=1
      alterparam ttoggle=1.5m
      let toggle = 1.5m
    end
    if $run = 4
      alterparam plate=$level
      alterparam from_light=0
      alterparam ttoggle=20u
      let toggle = 20u
    end
    let tstop = toggle + 60u
    reset
    tran 20n $&tstop 0 1u

    * Take out's largest move from its value before the change, and the
    * time until it stays within 1% of the level.
    let before = toggle - 2u
    meas tran out_before avg v(out) from=$&before to=$&toggle
    meas tran plate_before find v(xdut.xcore.cm1b) at=$&toggle
    let move = abs(v(out) - out_before)
    meas tran move_max max move from=$&toggle to=$&tstop
    let band = 0.01 * $level
    let outside = move gt band
    let outside = outside * (time - toggle)
    meas tran last_outside max outside from=$&toggle to=$&tstop
    let plate_offset_mv = 1e3 * (plate_before - out_before)
    let recovery_us = 1e6 * last_outside
    if $run < 3
      let mode_kick_mv = 1e3 * move_max
      print plate_offset_mv mode_kick_mv recovery_us
    else
      let mode_change_mv = 1e3 * move_max
      print plate_offset_mv mode_change_mv recovery_us
    end
  end
end
.endc
.end
