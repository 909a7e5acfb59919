* a block placing cell c1 (the instance continues on a + line) and a kit device
.subckt blk a b vss
X1 a b
+ vss c1
XM1 a b vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5
.ends
* c1: the block's cell
.subckt c1 p q s
XA p q s s sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1
.ends c1
