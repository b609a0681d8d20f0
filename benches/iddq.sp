* cesloadbuffer IDDQ screen
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/cesloadbuffer.spice
.include ../build/tm_ctrl_gates.spice
.include tm_frame.inc
.param vdd=1.8 light_load=0

* supply and input
vdd vdd 0 {vdd}
vin vin 0 0.4
rin vin inp 50

* Reset for the first microsecond, then the IDDQ frame from 2 us
vrst rst_src 0 pwl(0 0 1u 0 1.01u {vdd})
rrst rst_src rst_n 1k
xframe clk_src din_src latch_src 0 0 0 tm_frame start=2u code1=0 code0=1
rclk clk_src tm_clk 1k
rdin din_src tm_din 1k
rlat latch_src tm_latch 1k
vtp tp 0 0.9
rtp tp ibias_tp 1k

* range pin, tied to vdd when light_load = 1
ell light_load 0 vdd 0 {light_load}

xdut vdd 0 inp out out tm_clk tm_din tm_latch rst_n ibias_tp light_load cesloadbuffer
cl out 0 1n
rl out 0 25k

* IDDQ mode is entered at the last clock edge, 9.5 us
.tran 20n 61u

.control
run
meas tran idd_a avg i(vdd) from=59.5u to=60.5u
meas tran pd_v find v(xdut.pd) at=60u
let iddq_ua = -idd_a * 1e6
print iddq_ua pd_v
.endc
.end
