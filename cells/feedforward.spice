* feedforward transistor
.subckt feedforward vss v1 out
XMf out v1 vss vss sky130_fd_pr__nfet_01v8 W=390 L=1 nf=156 ad=56.55 as=57.275 pd=435.24 ps=440.82 $ 156 units of 2.5/1, I_Q of 0.7 mA, so gm3 + gmf2 stays above 16.3 mS at ss_hot and 0.2 V; L 1 limits DIBL
.ends feedforward
