* cesloadbuffer operating point of the core
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/cesloadbuffer.spice
.include ../build/tm_ctrl_gates.spice
.param vdd=1.8 vcm=0.4 cload=1n light_load=0

* supply and input
vdd vdd 0 {vdd}
vin vin 0 {vcm}
rin vin inp 50

.include idle_pins.inc

* unity-gain loop with its load
* range pin, tied to vdd when light_load = 1
ell light_load 0 vdd 0 {light_load}

xdut vdd 0 inp out out tm_clk tm_din tm_latch rst_n ibias_tp light_load cesloadbuffer
cl out 0 {cload}
rl out 0 25k

.control
* Settle the operating point in a transient and read the devices at its end.
* The hold latch makes ngspice's DC solution fail, and its transient fallback
* leaves the DFC filter (d4 and g42) unsettled.
tran 0.1u 120u

* output stage and its drive
let iq_ma = @m.xdut.xcore.xff.xmf.msky130_fd_pr__nfet_01v8[id] * 1e3
let gm3_ms = @m.xdut.xcore.xout.xm3.msky130_fd_pr__pfet_01v8[gm] * 1e3
let gmf2_ms = @m.xdut.xcore.xff.xmf.msky130_fd_pr__nfet_01v8[gm] * 1e3
let gm_out_ms = gm3_ms + gmf2_ms
let gm2_ms = 2 * @m.xdut.xcore.xgain.xm21.msky130_fd_pr__nfet_01v8[gm] * 1e3
let gm4_ms = @m.xdut.xcore.xdfc.xm41.msky130_fd_pr__pfet_01v8[gm] * 1e3
let gm1_ms = 4 * @m.xdut.xcore.xin.xm11a.msky130_fd_pr__pfet_01v8[gm] * 1e3
let gm2_over_gm4 = gm2_ms / gm4_ms
print iq_ma gm3_ms gmf2_ms gm_out_ms gm2_ms gm4_ms gm1_ms gm2_over_gm4

* Cp2 at v2: gates of M3 and M41, drain junctions of M23 and M24
let cp2_pf = 1e12 * (@m.xdut.xcore.xout.xm3.msky130_fd_pr__pfet_01v8[cgg] + @m.xdut.xcore.xdfc.xm41.msky130_fd_pr__pfet_01v8[cgg] + @m.xdut.xcore.xgain.xm23.msky130_fd_pr__pfet_01v8[capbd] + @m.xdut.xcore.xgain.xm24.msky130_fd_pr__nfet_01v8[capbd])

* DFC block gain and output conductance
let dfc_gload_us = 1e6 * (@m.xdut.xcore.xdfc.xm41.msky130_fd_pr__pfet_01v8[gds] + @m.xdut.xcore.xdfc.xm42.msky130_fd_pr__nfet_01v8[gds])
let dfc_gain = 1e3 * gm4_ms / dfc_gload_us

* gm4 and Cm1 from equations 18 and 20 of the DFCFC paper, at this load
let cl_pf = 1e12 * @cl[capacitance]
let dfcfc_root = 1 + sqrt(1 + 2 * (cl_pf / cp2_pf) * gm2_ms * gm3_ms / (gmf2_ms * gmf2_ms))
let gm4_eq18_ms = gmf2_ms * (cp2_pf / cl_pf) * dfcfc_root
let cm1_eq20_pf = 4 / dfcfc_root * (gm1_ms / gmf2_ms) * cl_pf
print cp2_pf dfc_gload_us dfc_gain gm4_eq18_ms cm1_eq20_pf

* VSD margin of each pair side
let m11_margin_v = abs(@m.xdut.xcore.xin.xm11a.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xin.xm11a.msky130_fd_pr__pfet_01v8[vdsat])
let m12_margin_v = abs(@m.xdut.xcore.xin.xm12a.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xin.xm12a.msky130_fd_pr__pfet_01v8[vdsat])
print m11_margin_v m12_margin_v
let pair_margin_v = m11_margin_v
print pair_margin_v
let pair_margin_v = m12_margin_v
print pair_margin_v
.endc
.end
