* master bias and test-mode check
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/bias.spice
.include ../cells/testmode.spice
.param vdd=1.8

* supplies, one ammeter for each block
vdd vdd 0 {vdd}
vbias vdd vdd_bias 0
vtest vdd vdd_test 0

* mode pins, bias mode first
vpd pd 0 0
ven bias_en 0 {vdd}
vtp ibias_tp 0 0.9

xbias vdd_bias 0 pd pd_b pbias nbias ncore bias_ok bias_ok_b bias
xtest vdd_test 0 pd bias_en pd_b ibias_tp pbias testmode

* input-stage tail, six pbias units into an NMOS diode
XP1 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP2 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP3 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP4 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP5 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP6 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPD tail tail 0 0 sky130_fd_pr__nfet_01v8 W=30 L=1 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58

* gain-stage sinks, twenty nbias units from a PMOS diode
XN1 sink nbias 0 0 sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XN2 sink nbias 0 0 sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XN3 sink nbias 0 0 sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XN4 sink nbias 0 0 sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XN5 sink nbias 0 0 sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XN6 sink nbias 0 0 sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XN7 sink nbias 0 0 sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XN8 sink nbias 0 0 sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XN9 sink nbias 0 0 sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XN10 sink nbias 0 0 sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XN11 sink nbias 0 0 sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XN12 sink nbias 0 0 sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XN13 sink nbias 0 0 sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XN14 sink nbias 0 0 sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XN15 sink nbias 0 0 sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XN16 sink nbias 0 0 sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XN17 sink nbias 0 0 sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XN18 sink nbias 0 0 sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XN19 sink nbias 0 0 sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XN20 sink nbias 0 0 sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XND sink sink vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58


.control
set num_threads=1

* take the operating point in bias mode
op
let supply = v(vdd)
let master = @r.xbias.xr1.rbody[i]
set supply_v = "$&supply"
set master_a = "$&master"
let ibias_ua = @r.xbias.xr1.rbody[i] * 1e6
let startup_ua = @m.xbias.xm5a.msky130_fd_pr__pfet_01v8[id] * 1e6
let bias_block_ua = i(vbias) * 1e6
let pbias_v = v(pbias)
let nbias_v = v(nbias)
let kick_v = v(xbias.kick)
print ibias_ua startup_ua bias_block_ua pbias_v nbias_v kick_v

* sweep the pin from 0.5 to 1.2 V
dc vtp 0.5 1.2 0.05
let copy_error = abs(i(vtp) / $master_a - 1) * 100
meas dc copy_error_pct max copy_error
let drop = v(xtest.copy) - v(ibias_tp)
meas dc tg_drop max drop
let tg_drop_mv = tg_drop * 1e3
print tg_drop_mv

* switch to normal mode, pin at 0.9 V
alter ven dc=0
op
let tp_normal_na = abs(i(vtp)) * 1e9
print tp_normal_na

* power down, bias and test-mode supplies only
alter vpd dc=$supply_v
op
let pd_leak_ua = (i(vbias) + i(vtest)) * 1e6
let pbias_pd_v = v(pbias)
let nbias_pd_v = v(nbias)
print pd_leak_ua pbias_pd_v nbias_pd_v
.endc
.end
