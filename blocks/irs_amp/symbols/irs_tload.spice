* irs_tload: written by sicmatch 0.2 from the call
* sic::mirror -dev pfet_g5v0d10v5 -w 4 -l 2 -ratio {1 1} -nf 2 -pattern centroid -dummies 1 -name irs_tload
.subckt irs_tload D0 D1 G S B
XDUM0 D0 B B B sky130_fd_pr__pfet_g5v0d10v5 W=4 L=2 mult=2 m=2
XA1 D0 G S B sky130_fd_pr__pfet_g5v0d10v5 W=4 L=2 mult=2 m=2
XB2 D1 G S B sky130_fd_pr__pfet_g5v0d10v5 W=4 L=2 mult=2 m=2
.ends irs_tload
