* Test-mode controller, co-simulated in Icarus

.subckt tm_ctrl vdd vss tm_clk tm_din tm_latch rst_n pd bias_en

* Sense pins at half supply
.model tm_ctrl_sense adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd})
asense [%vd(tm_clk vss) %vd(tm_din vss) %vd(tm_latch vss) %vd(rst_n vss)]
+ [clk_d din_d latch_d rst_n_d] tm_ctrl_sense

* Register logic
* Keep this model on one line so that $ROOT can be replaced with the project's
* root. ngspice lower-cases the file name, so that path must be lower case.
.model tmctrl d_cosim(simulation="ivlng" sim_args=["$ROOT/build/tm_ctrl.vvp"])
alogic [clk_d din_d latch_d rst_n_d] [pd_d bias_en_d] tmctrl

* Drive outputs rail to rail
* An unknown output sits at half supply, so a missing reset shows on pd and bias_en.
.model tm_ctrl_drive dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ t_rise=1n t_fall=1n)
adrive [pd_d bias_en_d] [%vd(pd vss) %vd(bias_en vss)] tm_ctrl_drive

.ends tm_ctrl
