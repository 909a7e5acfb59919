* pt_tail: written by sicmatch 0.2 from the call
* sic::mirror -dev pfet_g5v0d10v5 -w 4 -l 1 -ratio {1 2} -nf 2 -pattern centroid -dummies 1 -name pt_tail
.subckt pt_tail D0 D1 G S B
XA0 D0 G S B sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 mult=2 m=2
XB1 D1 G S B sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 mult=4 m=4
XDUM2 S B B B sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 mult=2 m=2
.ends pt_tail
