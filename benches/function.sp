* cesloadbuffer with its controller
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/cesloadbuffer.spice
.include tm_ctrl_cosim.inc
.include tm_frame.inc
.param vdd=1.8

* supply and the input: 0.4 V, then steps to 0.6 and 0.2 V
vdd vdd 0 {vdd}
vin vin 0 pwl(0 0.4 162u 0.4 162.01u 0.6 174u 0.6 174.01u 0.2)
rin vin inp 50

* Reset at power-up and again after the IDDQ screen
vrst rst_src 0 pwl(0 0 1u 0 1.01u {vdd} 96u {vdd} 96.01u 0 97u 0 97.01u {vdd})
rrst rst_src rst_n 1k

* Frames: IDDQ at 32 us, bias at 127 us, normal at 147 us
xiddq clk_a din_a latch_a 0 0 0 tm_frame start=32u code1=0 code0=1
xbiasf clk_b din_b latch_b clk_a din_a latch_a tm_frame start=127u code1=1 code0=0
xnorm clk_src din_src latch_src clk_b din_b latch_b tm_frame start=147u code1=0 code0=0
rclk clk_src tm_clk 1k
rdin din_src tm_din 1k
rlat latch_src tm_latch 1k

* Tester pin load
vtp tp 0 0.9
rtp ibias_tp tp 1k

xdut vdd 0 inp out out tm_clk tm_din tm_latch rst_n ibias_tp cesloadbuffer
cl out 0 1n
rl out 0 25k

.tran 20n 185u

.control
run
let err = abs(v(out) - v(inp))

* tracking in normal mode, after recovery, in bias mode and after each step
meas tran err_track find err at=30u
meas tran err_recover find err at=125u
meas tran err_bias find err at=145u
meas tran err_rise find err at=172u
meas tran err_fall find err at=184u

* IDDQ screen: output collapsed and supply current down
meas tran iddq_out_v find v(out) at=95u
meas tran iddq_idd_a avg i(vdd) from=94u to=95u

* tester pin in bias mode and back in normal mode
meas tran tp_bias_a avg i(vtp) from=144u to=145u
meas tran tp_normal_a avg i(vtp) from=159u to=160u

let iddq_out_mv = iddq_out_v * 1e3
let iddq_function_ua = -iddq_idd_a * 1e6
let ibias_bias_ua = tp_bias_a * 1e6
let ibias_normal_ua = abs(tp_normal_a) * 1e6
print iddq_out_mv iddq_function_ua ibias_bias_ua ibias_normal_ua

* Track error counts only where every mode did its job.
let modes_ok = 0
if iddq_out_mv lt 100
  if iddq_function_ua lt 5
    if ibias_bias_ua gt 3
      if ibias_bias_ua lt 8
        if ibias_normal_ua lt 0.1
          let modes_ok = 1
        end
      end
    end
  end
end
if modes_ok gt 0.5
  let track_error_mv = 1e3 * err_track
  print track_error_mv
  let track_error_mv = 1e3 * err_recover
  print track_error_mv
  let track_error_mv = 1e3 * err_bias
  print track_error_mv
  let track_error_mv = 1e3 * err_rise
  print track_error_mv
  let track_error_mv = 1e3 * err_fall
  print track_error_mv
else
  echo function: a test mode failed, so no tracking error is given
end
.endc
.end
