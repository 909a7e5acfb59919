* c2: the variant's cell, the pins of c1
.subckt c2 p q s
XA p q s s sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 m=2
.ends c2
