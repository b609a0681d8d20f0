* input stage
.subckt input_stage vdd vss inp inn v1 pbias pd

* PMOS pair, bulk at vdd
* Each side is four 30-finger devices, placed as a 2 x 4 common-centroid array.
XM11A ns inp v1 vdd sky130_fd_pr__pfet_01v8 W=1500 L=0.25 nf=30 ad=217.5 as=232 pd=1508.7 ps=1609.28 $ W*L 1500 um2 a side for flicker noise, deep weak inversion at 45 uA
XM11B ns inp v1 vdd sky130_fd_pr__pfet_01v8 W=1500 L=0.25 nf=30 ad=217.5 as=232 pd=1508.7 ps=1609.28
XM11C ns inp v1 vdd sky130_fd_pr__pfet_01v8 W=1500 L=0.25 nf=30 ad=217.5 as=232 pd=1508.7 ps=1609.28
XM11D ns inp v1 vdd sky130_fd_pr__pfet_01v8 W=1500 L=0.25 nf=30 ad=217.5 as=232 pd=1508.7 ps=1609.28
XM12A ns inn nm vdd sky130_fd_pr__pfet_01v8 W=1500 L=0.25 nf=30 ad=217.5 as=232 pd=1508.7 ps=1609.28 $ L 0.25 keeps 0.2 V for the tail at 0.6 V input, 1.62 V, -40 C
XM12B ns inn nm vdd sky130_fd_pr__pfet_01v8 W=1500 L=0.25 nf=30 ad=217.5 as=232 pd=1508.7 ps=1609.28
XM12C ns inn nm vdd sky130_fd_pr__pfet_01v8 W=1500 L=0.25 nf=30 ad=217.5 as=232 pd=1508.7 ps=1609.28
XM12D ns inn nm vdd sky130_fd_pr__pfet_01v8 W=1500 L=0.25 nf=30 ad=217.5 as=232 pd=1508.7 ps=1609.28

* tail
XM13 ns pbias vdd vdd sky130_fd_pr__pfet_01v8 W=360 L=1 nf=18 ad=52.2 as=58 pd=365.22 ps=405.8 $ eighteen bias units, 90 uA, three times the plan's, to lower the pair's thermal noise; L 1 holds vdd off in power-down

* NMOS mirror, long against flicker noise
XM14 nm nm vss vss sky130_fd_pr__nfet_01v8 W=90 L=8 nf=10 ad=13.05 as=15.66 pd=92.9 ps=111.48 $ 720 um2 against flicker noise; ten 9/8 fingers split evenly for the cross-coupled layout
XM15 v1 nm vss vss sky130_fd_pr__nfet_01v8 W=90 L=8 nf=10 ad=13.05 as=15.66 pd=92.9 ps=111.48 $ same as M14

* power-down clamp
XM16 v1 pd vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls v1 low so Mf and M21 turn off

.ends input_stage
