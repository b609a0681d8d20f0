* damping-factor control
.subckt dfc vdd vss v2 v1 bias_ok bias_ok_b

* common-source PMOS
XM41 d4 v2 vdd vdd sky130_fd_pr__pfet_01v8 W=30 L=0.35 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16 $ M3 / 33, gm4 0.31 mS at tt against 0.22 mS from equation 18

* NMOS load with filtered gate
XM42 d4 g42 vss vss sky130_fd_pr__nfet_01v8 W=12 L=2 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ long L for a gain above 20 once the filter holds its gate
XR41 d4 g42 vss sky130_fd_pr__res_high_po W=0.35 L=2150 $ about 2 MOhm, sets the DC level of d4 through a low-pass filter
XC41 g42 vss sky130_fd_pr__cap_mim_m3_1 W=44 L=44 $ about 4 pF, filter corner near 20 kHz

* d4 and g42 precharge
* d4 and g42 settle within 30 mV of v1 at every corner, so the held v1 sets
* both, and Cm2 starts charged to its operating voltage.
XM45 d4 bias_ok_b v1 vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries M41's current while v2 is held, L 0.5 for low leakage
XM43 g42 bias_ok_b v1 vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L 0.5 keeps its leakage into the 2 MOhm filter negligible
XM44 g42 bias_ok v1 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ PMOS half of the gate

* Cm2
XCm2 v2 d4 sky130_fd_pr__cap_mim_m3_1 W=78 L=128 $ about 20 pF, holds d4 off its lower rail while M3 takes the load back from Mf after a falling step; bottom plate on d4, away from Cp2, drawn 78 x 128 to fit the core's middle column

.ends dfc
