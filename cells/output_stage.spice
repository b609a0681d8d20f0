* output stage
.subckt output_stage vdd v2 out
XM3 out v2 vdd vdd sky130_fd_pr__pfet_01v8 W=1000 L=0.35 nf=20 ad=145 as=159.5 pd=1005.8 ps=1106.38 $ gm/Id about 15 at 0.73 mA; L 0.35 keeps its off current in nA at 125 C
.ends output_stage
