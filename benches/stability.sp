* cesloadbuffer loop gain
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/cesloadbuffer.spice
.include ../build/tm_ctrl_gates.spice
.param vdd=1.8 vcm=0.4 cload=1n light_load=0

* supply and input
vdd vdd 0 {vdd}
vin vin 0 {vcm}
rin vin inp 50

.include idle_pins.inc

* Shunt every node with 1 TOhm to ground. At 125 C the controller's flip-flops,
* held in reset, leave nodes that only leakage defines, and without the shunt the
* operating point can fall back to a 10 us transient that leaves the DFC filter unsettled.
.option gshunt=1e-12

* range pin, tied to vdd when light_load = 1
ell light_load 0 vdd 0 {light_load}

xdut vdd 0 inp inn out tm_clk tm_din tm_latch rst_n ibias_tp light_load cesloadbuffer

* Break the loop at the sense pin, where the impedance is high
vbreak inn out dc 0 ac 1
cl out 0 {cload}
rl out 0 25k

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
ac dec 40 10 1e9
let loopgain = -v(out) / v(inn)
wrdata loopgain.txt loopgain
.endc
.end
