* cesloadbuffer core characterised for the model
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param vcm=0.4 light_load=0 cload=1n

* supply and input
vdd vdd 0 {vdd}
vin vin 0 dc {vcm} ac 0
rin vin inp 50

* Buffer in normal mode
* The controller's outputs are low in normal mode, so pd and bias_en are tied
* to ground here and the gate netlist is left out.
vpd pd 0 0
vbias_en bias_en 0 0
ell light_load 0 vdd 0 {light_load}
xbias vdd 0 pd pd_b pbias nbias ncore bias_ok bias_ok_b bias
xcore vdd 0 inp inn out pbias ncore bias_ok bias_ok_b light_load core
xtest vdd 0 pd bias_en pd_b ibias_tp pbias testmode
vtp tp 0 0.9
rtp tp ibias_tp 1k

* Unity-gain feedback for DC, open from 10 Hz up, and the load
lfb out inn 1e6
rl out 0 25k
cl out 0 {cload}

* AC ports
* Each node is held at its own AC source through 1 F, which is open at DC and
* leaves the closed-loop operating point alone.
cport_inn inn pin_inn 1
vport_inn pin_inn 0 dc 0 ac 0
cport_v1 xcore.v1 pin_v1 1
vport_v1 pin_v1 0 dc 0 ac 0
cport_v2 xcore.v2 pin_v2 1
vport_v2 pin_v2 0 dc 0 ac 0
cport_d4 xcore.xdfc_d4 pin_d4 1
vport_d4 pin_d4 0 dc 0 ac 0
cport_out out pin_out 1
vport_out pin_out 0 dc 0 ac 0

* DC hold on v1 for the tail current, open until altered
rhold xcore.v1 hold 1e15
vhold hold 0 0

.option gshunt=1e-12

* Start the DC solution from the settled closed loop
* The model bench writes this node set from the end of model_op.sp's
* transient. Without it ngspice's DC solution fails on the bias block's hold
* latch, and its transient fallback cannot move a node that a 1 F port holds,
* so out stays at vss with 25 mA in M3.
.include model_nodeset.inc

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* Take the operating point
op
let op_inp = v(inp)
let op_v1 = v(xcore.v1)
let op_v2 = v(xcore.v2)
let op_d4 = v(xcore.xdfc_d4)
let op_out = v(out)
let op_idd_ma = -1e3 * i(vdd)
print op_inp op_v1 op_v2 op_d4 op_out op_idd_ma
let cload = @cl[capacitance]
let input_low = op_inp - 0.3
let input_high = op_inp + 0.3
set hold_v1 = "$&op_v1"
set input_low = "$&input_low"
set input_high = "$&input_high"
set cload = "$&cload"

* Measure the admittance columns without the load capacitor
alter cl = 1e-18
alter vport_inn acmag=1
ac dec 2 1e3 1e8
wrdata y_inn.txt i(vport_inn) i(vport_v1) i(vport_v2) i(vport_d4) i(vport_out)
alter vport_inn acmag=0

alter vport_v1 acmag=1
ac dec 2 1e3 1e8
wrdata y_v1.txt i(vport_inn) i(vport_v1) i(vport_v2) i(vport_d4) i(vport_out)
alter vport_v1 acmag=0

alter vport_v2 acmag=1
ac dec 2 1e3 1e8
wrdata y_v2.txt i(vport_inn) i(vport_v1) i(vport_v2) i(vport_d4) i(vport_out)
alter vport_v2 acmag=0

alter vport_d4 acmag=1
ac dec 2 1e3 1e8
wrdata y_d4.txt i(vport_inn) i(vport_v1) i(vport_v2) i(vport_d4) i(vport_out)
alter vport_d4 acmag=0

alter vport_out acmag=1
ac dec 2 1e3 1e8
wrdata y_out.txt i(vport_inn) i(vport_v1) i(vport_v2) i(vport_d4) i(vport_out)
alter vport_out acmag=0

* Break the loop at inn with the load in place
alter cport_v1 = 1e-18
alter cport_v2 = 1e-18
alter cport_d4 = 1e-18
alter cport_out = 1e-18
alter cl = $cload
alter vport_inn acmag=1
ac dec 40 10 1e9
let loopgain = -v(out) / v(inn)
wrdata loopgain.txt loopgain
alter vport_inn acmag=0

* Close the loop for the input noise
alter cport_inn = 1e-18
alter lfb = 1e-9
alter vin acmag=1
noise v(out) vin dec 20 1 1e6
setplot previous
let vn = inoise_spectrum
wrdata noise.txt vn

* Hold v1 and steer the tail current to each side
alter rhold = 1e-3
alter vhold dc = $hold_v1
alter vin dc = $input_low
op
let tail_into_v1_ua = 1e6 * i(vhold)
print tail_into_v1_ua
alter vin dc = $input_high
op
let tail_from_v1_ua = -1e6 * i(vhold)
print tail_from_v1_ua
.endc
.end
