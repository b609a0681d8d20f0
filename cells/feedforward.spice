* feedforward transistor
.subckt feedforward vss v1 out
XMf out v1 vss vss sky130_fd_pr__nfet_01v8 W=375 L=1 nf=150 ad=54.375 as=55.1 pd=418.5 ps=424.08 $ 150 units of M21, I_Q of 0.7 mA, so gm3 + gmf2 stays above 16.3 mS at ss_hot and 0.2 V; L 1 limits DIBL
.ends feedforward
