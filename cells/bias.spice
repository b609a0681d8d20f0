* master bias
.subckt bias vdd vss pd pd_b pbias nbias

* beta multiplier, K = 8
XM1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ nbias unit, the 1 of 1:K
XM2A pbias nbias degeneration vss sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit 1 of K = 8, weak inversion at 0.6 uA each
XM2B pbias nbias degeneration vss sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit 2 of 8
XM2C pbias nbias degeneration vss sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit 3 of 8
XM2D pbias nbias degeneration vss sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit 4 of 8
XM2E pbias nbias degeneration vss sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit 5 of 8
XM2F pbias nbias degeneration vss sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit 6 of 8
XM2G pbias nbias degeneration vss sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit 7 of 8
XM2H pbias nbias degeneration vss sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit 8 of 8
XR1 degeneration vss vss sky130_fd_pr__res_high_po W=0.69 L=35 $ 16.6 kOhm sets 5.0 uA at tt, 27 C
XM3 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ pbias unit, 1:1 with M4
XM4 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ pbias unit diode, VSD within 0.1 V of M3 at tt

* start-up
* Feed the injector from vdd, not from pbias. At ss and -40 C pbias sits 0.25 V
* below nbias, and an injector between the two clamps them together and holds
* the core near zero current on a slow supply ramp.
XM5A kickmid pd vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ longest bin, two in series keep the idle current under 0.5 uA
XM5B kick pd kickmid vdd sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ second half of the weak pull-up
XM6 kick nbias vss vss sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ nbias unit, sinks ten times the pull-up or more once the core runs
XM7 vdd kick nbias vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small injector, L 0.5 holds vdd off in power-down
XM8 kick pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width, keeps the injector off in power-down

* power-down clamps
XM9 pbias pd_b vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L 0.5 for low leakage into pbias in normal mode
XM10 nbias pd vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L 0.5 for low leakage out of nbias in normal mode
.ends bias
