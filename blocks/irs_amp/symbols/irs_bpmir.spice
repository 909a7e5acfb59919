* irs_bpmir: written by sicmatch 0.2 from the call
* sic::mirror -dev pfet_g5v0d10v5 -w 2 -l 4 -ratio {1 1 1 1 1} -nf 2 -pattern centroid -dummies 1 -name irs_bpmir
.subckt irs_bpmir D0 D1 D2 D3 D4 G S B
XA0 D0 G S B sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 mult=2 m=2
XB1 D1 G S B sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 mult=2 m=2
XC2 D2 G S B sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 mult=2 m=2
XE3 D3 G S B sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 mult=2 m=2
XF4 D4 G S B sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 mult=2 m=2
XDUM5 S B B B sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 mult=2 m=2
.ends irs_bpmir
