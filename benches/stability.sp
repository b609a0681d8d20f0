* cesloadbuffer loop gain
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/cesloadbuffer.spice
.include ../build/tm_ctrl_gates.spice
.param vdd=1.8 vcm=0.4 cload=1n

* supply and input
vdd vdd 0 {vdd}
vin vin 0 {vcm}
rin vin inp 50

.include idle_pins.inc

xdut vdd 0 inp inn out tm_clk tm_din tm_latch rst_n ibias_tp cesloadbuffer

* Break the loop at the sense pin, where the impedance is high
vbreak inn out dc 0 ac 1
cl out 0 {cload}
rl out 0 25k

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
op
let iq_ma = @m.xdut.xcore.xff.xmf.msky130_fd_pr__nfet_01v8[id] * 1e3
let gm3_ms = @m.xdut.xcore.xout.xm3.msky130_fd_pr__pfet_01v8[gm] * 1e3
let gmf2_ms = @m.xdut.xcore.xff.xmf.msky130_fd_pr__nfet_01v8[gm] * 1e3
let gm_out_ms = gm3_ms + gmf2_ms
let gm2_ms = 2 * @m.xdut.xcore.xgain.xm21.msky130_fd_pr__nfet_01v8[gm] * 1e3
let gm4_ms = @m.xdut.xcore.xdfc.xm41.msky130_fd_pr__pfet_01v8[gm] * 1e3
let gm1_ms = @m.xdut.xcore.xin.xm11.msky130_fd_pr__pfet_01v8[gm] * 1e3
let gm2_over_gm4 = gm2_ms / gm4_ms
print iq_ma gm3_ms gmf2_ms gm_out_ms gm2_ms gm4_ms gm1_ms gm2_over_gm4
ac dec 40 10 1e9
let loopgain = -v(out) / v(inn)
wrdata loopgain.txt loopgain
.endc
.end
