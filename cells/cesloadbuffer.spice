* cesloadbuffer
.include bias.spice
.include core.spice
.include testmode.spice

.subckt cesloadbuffer vdd vss inp inn out tm_clk tm_din tm_latch rst_n ibias_tp light_load
xbias vdd vss pd pd_b pbias nbias ncore bias_ok bias_ok_b bias
xcore vdd vss inp inn out pbias ncore bias_ok bias_ok_b light_load core
xtest vdd vss pd bias_en pd_b ibias_tp pbias testmode

* Each deck supplies tm_ctrl: its gate netlist, or the RTL under co-simulation.
xctrl vdd vss tm_clk tm_din tm_latch rst_n pd bias_en tm_ctrl
.ends cesloadbuffer
