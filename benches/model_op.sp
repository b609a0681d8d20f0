* cesloadbuffer core settled for the model's operating point
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param vcm=0.4 light_load=0

* supply and input
vdd vdd 0 {vdd}
vin vin 0 dc {vcm}
rin vin inp 50

* Buffer in normal mode, as in model_core.sp
vpd pd 0 0
vbias_en bias_en 0 0
ell light_load 0 vdd 0 {light_load}
xbias vdd 0 pd pd_b pbias nbias ncore bias_ok bias_ok_b bias
xcore vdd 0 inp inn out pbias ncore bias_ok bias_ok_b light_load core
xtest vdd 0 pd bias_en pd_b ibias_tp pbias testmode
vtp tp 0 0.9
rtp tp ibias_tp 1k

* Unity-gain loop and the load
vfb out inn 0
rl out 0 25k
cl out 0 1n

.option gshunt=1e-12

.control
* Settle the loop and write its node voltages at the end
* The DC solution fails here as in model_core.sp, so the transient starts from
* ngspice's fallback point. 120 us settles the DFC block's DC filter (2 MOhm,
* 4 pF) and the hold latch.
tran 0.1u 120u
wrnodev model_op.ic
.endc
.end
