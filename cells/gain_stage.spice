* gain stage
.subckt gain_stage vdd vss v1 v2 nbias bias_ok_b

* NMOS input, the finger of Mf
XM21 n22 v1 vss vss sky130_fd_pr__nfet_01v8 W=21 L=1 nf=8 ad=3.045 as=3.806 pd=23.32 ps=29.15 $ eight 2.625/1 fingers at 40 uA; W 21 centres the systematic offset over the corners

* PMOS mirror 1:2
XM22 n22 n22 vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 40 uA diode, L 0.5 for matching with M23
XM23 v2 n22 vdd vdd sky130_fd_pr__pfet_01v8 W=40 L=0.5 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 $ two M22 units, 80 uA into v2

* sink against M23
XM24 v2 nbias vss vss sky130_fd_pr__nfet_01v8 W=80 L=1 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 $ sixteen 5/1 bias units, 80 uA, so M21 takes 40 uA

* v2 hold until the bias is ready
* While the core is held, v2 sits on a diode that mirrors M3 at 1:6, so v2
* waits at its operating point at any supply and M3 carries at most six times
* M24's current into the out hold.
XM26 v2 bias_ok_b vdio vss sky130_fd_pr__nfet_01v8 W=20 L=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ switch to the diode, only its drain on v2 once released
XM27 vdio vdio vdd vdd sky130_fd_pr__pfet_01v8 W=160 L=0.35 nf=4 ad=23.2 as=34.8 pd=161.16 ps=241.74 $ M3's length, a sixth of its width, about 0.5 mA in M3 with M24's 80 uA

.ends gain_stage
