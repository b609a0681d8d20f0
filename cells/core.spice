* amplifier core
.include input_stage.spice
.include gain_stage.spice
.include output_stage.spice
.include feedforward.spice
.include dfc.spice

.subckt core vdd vss inp inn out pbias nbias bias_ok bias_ok_b
xin vdd vss inp inn v1 pbias bias_ok bias_ok_b input_stage
xgain vdd vss v1 v2 nbias bias_ok_b gain_stage
xout vdd v2 out output_stage
xff vss v1 out feedforward
xdfc vdd vss v2 v1 bias_ok bias_ok_b dfc

* Cm1, out to v1
XCm1a v1 out sky130_fd_pr__cap_mim_m3_1 W=96 L=96 $ four units of 18.4 pF, 74 pF in all for 1.7 MHz at tt with the 90 uA pair
XCm1b v1 out sky130_fd_pr__cap_mim_m3_1 W=96 L=96
XCm1c v1 out sky130_fd_pr__cap_mim_m3_1 W=96 L=96
XCm1d v1 out sky130_fd_pr__cap_mim_m3_1 W=96 L=96

* out hold
XMH out bias_ok_b vss vss sky130_fd_pr__nfet_01v8 W=600 L=0.35 nf=60 ad=87 as=89.9 pd=617.4 ps=637.98 $ holds out within 5 mV against the held M3's 0.8 mA at 1.26 V and ss_hot; source on Mf's return, L 0.35 for low leakage at 125 C

.ends core
