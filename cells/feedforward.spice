* feedforward transistor
.subckt feedforward vss v1 out
XMf out v1 vss vss sky130_fd_pr__nfet_01v8 W=409.5 L=1 nf=156 ad=59.3775 as=60.1387 pd=454.74 ps=460.57 $ 156 fingers of M21's 2.625/1 unit, I_Q of 0.73 mA, so gm3 + gmf2 stays above 16.3 mS at ss_hot and 0.2 V; L 1 limits DIBL
.ends feedforward
