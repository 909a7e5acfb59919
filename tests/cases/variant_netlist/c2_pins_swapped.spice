* c2 with c1's pins in another order
.subckt c2 q p s
XA p q s s sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1
.ends c2
