* amplifier core
.include input_stage.spice
.include gain_stage.spice
.include output_stage.spice
.include feedforward.spice
.include dfc.spice
.include cm1_switch.spice

.subckt core vdd vss inp inn out pbias nbias bias_ok bias_ok_b light_load
xin vdd vss inp inn v1 pbias bias_ok bias_ok_b input_stage
xgain vdd vss v1 v2 nbias bias_ok_b gain_stage
xout vdd v2 out output_stage
xff vss v1 out feedforward
xdfc vdd vss v2 v1 bias_ok bias_ok_b dfc

* Cm1, out to v1
* Cm1a stays connected and sets the light range's crossover at gm1/Cm1a. Each
* part is two units, one in each column of the 2 x 2 footprint, bottom plates
* on the out side.
XCm1a1 v1 out sky130_fd_pr__cap_mim_m3_1 W=96 L=70 $ Cm1a 27 pF in all, and about 30 pF with the shield and the fringe that extraction adds, for 2.6 MHz or more at ss_cold in the light range
XCm1a2 v1 out sky130_fd_pr__cap_mim_m3_1 W=96 L=70
XCm1b1 v1 cm1b sky130_fd_pr__cap_mim_m3_1 W=96 L=122.5 $ Cm1b 47 pF, so Cm1 stays 74 pF in the normal range
XCm1b2 v1 cm1b sky130_fd_pr__cap_mim_m3_1 W=96 L=122.5
xsw vdd vss light_load out cm1b cm1_switch

* out hold
XMH out bias_ok_b vss vss sky130_fd_pr__nfet_01v8 W=600 L=0.35 nf=60 ad=87 as=89.9 pd=617.4 ps=637.98 $ holds out within 5 mV against the held M3's 0.8 mA at 1.26 V and ss_hot; source on Mf's return, L 0.35 for low leakage at 125 C

.ends core
