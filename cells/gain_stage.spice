* gain stage
.subckt gain_stage vdd vss v1 v2 nbias bias_ok

* NMOS input, the finger of Mf
XM21 n22 v1 vss vss sky130_fd_pr__nfet_01v8 W=21 L=1 nf=8 ad=3.045 as=3.806 pd=23.32 ps=29.15 $ eight 2.625/1 fingers at 40 uA; W 21 centres the systematic offset over the corners

* PMOS mirror 1:2
XM22 n22 n22 vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 40 uA diode, L 0.5 for matching with M23
XM23 v2 n22 vdd vdd sky130_fd_pr__pfet_01v8 W=40 L=0.5 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 $ two M22 units, 80 uA into v2

* sink against M23
XM24 v2 nbias vss vss sky130_fd_pr__nfet_01v8 W=80 L=1 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 $ sixteen 5/1 bias units, 80 uA, so M21 takes 40 uA

* v2 clamp until the bias is ready
XM25 v2 bias_ok vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ against M24's 80 uA it holds v2 near 1.1 V, where M3 carries far less than the held Mf, and v2 then starts close to its operating point

.ends gain_stage
