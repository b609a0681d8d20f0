* Start-up of the master bias, from 90% of the supply to 90% of the voltage across R1
* Takes tsettled and tstop; gives bias_end and start_us.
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
