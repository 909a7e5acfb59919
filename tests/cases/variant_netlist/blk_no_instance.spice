* a block that defines c1 and places none
.subckt blk a b vss
XM1 a b vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5
.ends
.subckt c1 p q s
XA p q s s sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1
.ends c1
