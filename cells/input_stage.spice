* input stage
.subckt input_stage vdd vss inp inn v1 pbias pd

* PMOS pair, bulk at vdd
XM11 ns inp v1 vdd sky130_fd_pr__pfet_01v8 W=6000 L=0.25 nf=120 ad=870 as=884.5 pd=6034.8 ps=6135.38 $ W*L 1500 um2 for flicker noise, deep weak inversion at 45 uA
XM12 ns inn nm vdd sky130_fd_pr__pfet_01v8 W=6000 L=0.25 nf=120 ad=870 as=884.5 pd=6034.8 ps=6135.38 $ L 0.25 keeps 0.2 V for the tail at 0.6 V input, 1.62 V, -40 C

* tail
XM13 ns pbias vdd vdd sky130_fd_pr__pfet_01v8 W=360 L=1 nf=18 ad=52.2 as=58 pd=365.22 ps=405.8 $ eighteen bias units, 90 uA, three times the plan's, to lower the pair's thermal noise; L 1 holds vdd off in power-down

* NMOS mirror, long against flicker noise
XM14 nm nm vss vss sky130_fd_pr__nfet_01v8 W=90 L=8 nf=9 ad=14.5 as=14.5 pd=102.9 ps=102.9 $ 720 um2 against flicker noise, which the 2.5/1 unit made 115 nV/rtHz at the input
XM15 v1 nm vss vss sky130_fd_pr__nfet_01v8 W=90 L=8 nf=9 ad=14.5 as=14.5 pd=102.9 ps=102.9 $ same as M14

* power-down clamp
XM16 v1 pd vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls v1 low so Mf and M21 turn off

* wire loads until drawn
Cws ns vdd 200f
Cwm nm vss 150f
.ends input_stage
