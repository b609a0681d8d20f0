* Cm1b switch
.subckt cm1_switch vdd vss light_load out cm1b

* gate drive
XMP gate light_load vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static pin, L 0.5 keeps the leakage out of the IDDQ screen
XMN gate light_load vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width

* switch, closed while light_load is low
XMS cm1b gate out vss sky130_fd_pr__nfet_01v8_lvt W=30 L=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ low threshold, so the switch still conducts while the supply dips to 1.2 V with out at 0.6 V; R_on about 100 Ohm at ss, 1.62 V and out 0.6 V, and 4.4 kOhm against 39 kOhm for a standard device at tt with a 1.2 V supply. No current flows through it, so L is the minimum

* keeper, holds the open plate at out
* Twelve minimum-width 8 um devices in series give 0.6 to 4.5 MOhm over the
* corners and input range, so the doublet with Cm1b lies at 0.8 to 6 kHz. The
* plate then follows out, and closing the switch moves no charge onto v1.
XMK1 cm1b vdd k1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ L 8, because at L 20 and this width the ss model stops on a negative Pclm
XMK2 k1 vdd k2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMK3 k2 vdd k3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMK4 k3 vdd k4 vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMK5 k4 vdd k5 vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMK6 k5 vdd k6 vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMK7 k6 vdd k7 vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMK8 k7 vdd k8 vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMK9 k8 vdd k9 vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMK10 k9 vdd k10 vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMK11 k10 vdd k11 vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMK12 k11 vdd out vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends cm1_switch
