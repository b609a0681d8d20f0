* input stage
.subckt input_stage vdd vss inp inn v1 pbias bias_ok bias_ok_b

* PMOS pair, bulk at vdd
* Each side is four 30-finger devices, placed as a 2 x 4 common-centroid array.
XM11A ns inp v1 vdd sky130_fd_pr__pfet_01v8 W=1500 L=0.27 nf=30 ad=217.5 as=232 pd=1508.7 ps=1609.28 $ W*L 1620 um2 a side for flicker noise, deep weak inversion at 45 uA
XM11B ns inp v1 vdd sky130_fd_pr__pfet_01v8 W=1500 L=0.27 nf=30 ad=217.5 as=232 pd=1508.7 ps=1609.28
XM11C ns inp v1 vdd sky130_fd_pr__pfet_01v8 W=1500 L=0.27 nf=30 ad=217.5 as=232 pd=1508.7 ps=1609.28
XM11D ns inp v1 vdd sky130_fd_pr__pfet_01v8 W=1500 L=0.27 nf=30 ad=217.5 as=232 pd=1508.7 ps=1609.28
XM12A ns inn nm vdd sky130_fd_pr__pfet_01v8 W=1500 L=0.27 nf=30 ad=217.5 as=232 pd=1508.7 ps=1609.28 $ L 0.27 keeps each device 0.08 V above saturation at 0.2 V input, ff, 1.62 V, 125 C, and the tail 0.06 V at 0.6 V input, ss, 1.62 V, -40 C
XM12B ns inn nm vdd sky130_fd_pr__pfet_01v8 W=1500 L=0.27 nf=30 ad=217.5 as=232 pd=1508.7 ps=1609.28
XM12C ns inn nm vdd sky130_fd_pr__pfet_01v8 W=1500 L=0.27 nf=30 ad=217.5 as=232 pd=1508.7 ps=1609.28
XM12D ns inn nm vdd sky130_fd_pr__pfet_01v8 W=1500 L=0.27 nf=30 ad=217.5 as=232 pd=1508.7 ps=1609.28

* tail
XM13 ns pbias vdd vdd sky130_fd_pr__pfet_01v8 W=360 L=1 nf=18 ad=52.2 as=58 pd=365.22 ps=405.8 $ eighteen bias units, 90 uA, three times the plan's, to lower the pair's thermal noise; L 1 holds vdd off in power-down

* NMOS mirror, long against flicker noise
XM14 nm nm vss vss sky130_fd_pr__nfet_01v8 W=90 L=8 nf=10 ad=13.05 as=15.66 pd=92.9 ps=111.48 $ 720 um2 against flicker noise; ten 9/8 fingers split evenly for the cross-coupled layout
XM15 v1 nm vss vss sky130_fd_pr__nfet_01v8 W=90 L=8 nf=10 ad=13.05 as=15.66 pd=92.9 ps=111.48 $ same as M14

* v1 hold until the bias is ready
* Join v1 to the mirror's gate while the clamps are held: the tail's current then
* sets v1 at the mirror's gate voltage, which is M21's operating point, so the
* stages start where they will settle.
XM16 v1 bias_ok_b nm vss sky130_fd_pr__nfet_01v8 W=100 L=0.35 nf=4 ad=14.5 as=21.75 pd=102.32 ps=153.48 $ carries half the tail, 45 uA, with tens of mV across it where the supply just carries the pair; L 0.35 keeps its leakage at 125 C from loading v1
XM17 v1 bias_ok nm vdd sky130_fd_pr__pfet_01v8 W=100 L=0.35 nf=4 ad=14.5 as=21.75 pd=102.32 ps=153.48 $ PMOS half of the gate for the hot, fast corners

.ends input_stage
