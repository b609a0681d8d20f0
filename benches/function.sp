* cesloadbuffer with its controller
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/cesloadbuffer.spice
.include tm_ctrl_cosim.inc
.include tm_frame.inc
.param vdd=1.8 light_load=0 cload=1n

* supply, and the input at 0.4, 0.6 and 0.2 V
vdd vdd 0 {vdd}
vin vin 0 pwl(0 0.4 60u 0.4 60.01u 0.6 150u 0.6 150.01u 0.4 162u 0.4 162.01u 0.6 174u 0.6 174.01u 0.2
+ 275u 0.2 275.01u 0.6 350u 0.6 350.01u 0.2)
rin vin inp 50

* Reset at power-up, and to leave the first and last IDDQ screens
vrst rst_src 0 pwl(0 0 1u 0 1.01u {vdd} 96u {vdd} 96.01u 0 97u 0 97.01u {vdd}
+ 386u {vdd} 386.01u 0 387u 0 387.01u {vdd})
rrst rst_src rst_n 1k

* Frames: IDDQ at 32 us, bias at 127 us, normal at 147 us, then IDDQ and normal
* pairs that leave IDDQ mode by a frame at 234 us (0.2 V) and 310 us (0.6 V),
* and IDDQ at 338 us, left by reset at 387 us (0.2 V)
xiddq1 clk_a din_a latch_a 0 0 0 tm_frame start=32u code1=0 code0=1
xbiasf clk_b din_b latch_b clk_a din_a latch_a tm_frame start=127u code1=1 code0=0
xnorm1 clk_c din_c latch_c clk_b din_b latch_b tm_frame start=147u code1=0 code0=0
xiddq2 clk_d din_d latch_d clk_c din_c latch_c tm_frame start=186u code1=0 code0=1
xnorm2 clk_e din_e latch_e clk_d din_d latch_d tm_frame start=226u code1=0 code0=0
xiddq3 clk_f din_f latch_f clk_e din_e latch_e tm_frame start=262u code1=0 code0=1
xnorm3 clk_g din_g latch_g clk_f din_f latch_f tm_frame start=302u code1=0 code0=0
xiddq4 clk_src din_src latch_src clk_g din_g latch_g tm_frame start=338u code1=0 code0=1
rclk clk_src tm_clk 1k
rdin din_src tm_din 1k
rlat latch_src tm_latch 1k

* Tester pin load
vtp tp 0 0.9
rtp ibias_tp tp 1k

* range pin, tied to vdd when light_load = 1
ell light_load 0 vdd 0 {light_load}

xdut vdd 0 inp out out tm_clk tm_din tm_latch rst_n ibias_tp light_load cesloadbuffer
cl out 0 {cload}
rl out 0 25k

.tran 20n 415u 0 100n

.control
run
let err = abs(v(out) - v(inp))

* tracking in normal mode, after recovery, in bias mode and after each step
meas tran err_track find err at=30u
meas tran err_recover find err at=125u
meas tran err_bias find err at=145u
meas tran err_rise find err at=172u
meas tran err_fall find err at=184u

* tracking after each later wake-up
meas tran err_wake_b find err at=260u
meas tran err_wake_c find err at=336u
meas tran err_wake_d find err at=413u

* IDDQ screen: output collapsed and supply current down
meas tran iddq_out_v find v(out) at=95u
meas tran iddq_idd_a avg i(vdd) from=94u to=95u

* tester pin in bias mode and back in normal mode
meas tran tp_bias_a avg i(vtp) from=144u to=145u
meas tran tp_normal_a avg i(vtp) from=159u to=160u

* Peak of out over each wake-up against its mean over one ringing period,
* 20 to 26 us after the wake: reset at 0.6 V, frame at 0.2 V, frame at 0.6 V,
* reset at 0.2 V
meas tran peak_a max v(out) from=97u to=123u
meas tran final_a avg v(out) from=117u to=123u
meas tran peak_b max v(out) from=234u to=260u
meas tran final_b avg v(out) from=254u to=260u
meas tran peak_c max v(out) from=310u to=336u
meas tran final_c avg v(out) from=330u to=336u
meas tran peak_d max v(out) from=387u to=413u
meas tran final_d avg v(out) from=407u to=413u

* Largest fall of out below its running peak over each wake-up, from the
* reset or the frame that leaves IDDQ mode until the next frame starts. The
* loop runs in a plot of its own, because each vector that it reads is
* otherwise looked up among all of the transient's node vectors.
set transient = $curplot
setplot new
set peaks = $curplot
let vout = {$transient}.v(out)
let tvec = {$transient}.time
let n = length(tvec)
foreach wake 1 2 3 4
  if $wake = 1
    let t_from = 96u
    let t_to = 127u
  end
  if $wake = 2
    let t_from = 226u
    let t_to = 262u
  end
  if $wake = 3
    let t_from = 302u
    let t_to = 338u
  end
  if $wake = 4
    let t_from = 386u
    let t_to = 415u
  end
  .include running_fall.inc
  let fall_$wake = fall
end
setplot $transient

let iddq_out_mv = abs(iddq_out_v) * 1e3
let iddq_function_ua = -iddq_idd_a * 1e6
let ibias_bias_ua = tp_bias_a * 1e6
let ibias_normal_ua = abs(tp_normal_a) * 1e6
print iddq_out_mv iddq_function_ua ibias_bias_ua ibias_normal_ua

* tracking errors, wake-up peaks and falls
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
let track_error_mv = 1e3 * err_wake_b
print track_error_mv
let track_error_mv = 1e3 * err_wake_c
print track_error_mv
let track_error_mv = 1e3 * err_wake_d
print track_error_mv
let wake_overshoot_mv = 1e3 * (peak_a - final_a)
print wake_overshoot_mv
let wake_overshoot_mv = 1e3 * (peak_b - final_b)
print wake_overshoot_mv
let wake_overshoot_mv = 1e3 * (peak_c - final_c)
print wake_overshoot_mv
let wake_overshoot_mv = 1e3 * (peak_d - final_d)
print wake_overshoot_mv
foreach wake 1 2 3 4
  let wake_monotonic_mv = 1e3 * {$peaks}.fall_$wake
  print wake_monotonic_mv
end
.endc
.end
