* test-mode switches
.subckt testmode vdd vss pd bias_en pd_b ibias_tp pbias

* mode inverters
XM1 pd_b pd vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L 0.5 for low leakage in normal mode
XM2 pd_b pd vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L 0.5 holds vdd off in power-down
XM3 bias_en_b bias_en vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L 0.5 holds vdd off while bias_en is low
XM4 bias_en_b bias_en vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS width for the weaker PMOS

* master current copy
XM5 copy pbias vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ pbias unit, 1:1 copy

* transmission gate to ibias_tp
XM6 copy bias_en ibias_tp vss sky130_fd_pr__nfet_01v8 W=10 L=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ conducts with the pin below 0.9 V, under 10 mV drop at 5 uA
XM7 copy bias_en_b ibias_tp vdd sky130_fd_pr__pfet_01v8 W=20 L=0.35 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ conducts with the pin above 1 V, and near 1 V both are weak (52 mV drop at tt)
.ends testmode
