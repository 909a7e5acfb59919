* c2 without its .ends (garbled)
.subckt c2 p q s
XA p q s s sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1
