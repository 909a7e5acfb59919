* irs_pmir: written by sicmatch 0.2 from the call
* sic::mirror -dev pfet_g5v0d10v5 -w 4 -l 16 -ratio {1 3 4 4 5 5 5 1 1} -nf 2 -pattern centroid -dummies 1 -name irs_pmir
.subckt irs_pmir D0 D1 D2 D3 D4 D5 D6 D7 D8 G S B
XA0 D0 G S B sky130_fd_pr__pfet_g5v0d10v5 W=4 L=16 mult=2 m=2
XB1 D1 G S B sky130_fd_pr__pfet_g5v0d10v5 W=4 L=16 mult=6 m=6
XC2 D2 G S B sky130_fd_pr__pfet_g5v0d10v5 W=4 L=16 mult=8 m=8
XE3 D3 G S B sky130_fd_pr__pfet_g5v0d10v5 W=4 L=16 mult=8 m=8
XF4 D4 G S B sky130_fd_pr__pfet_g5v0d10v5 W=4 L=16 mult=10 m=10
XG5 D5 G S B sky130_fd_pr__pfet_g5v0d10v5 W=4 L=16 mult=10 m=10
XH6 D6 G S B sky130_fd_pr__pfet_g5v0d10v5 W=4 L=16 mult=10 m=10
XI7 D7 G S B sky130_fd_pr__pfet_g5v0d10v5 W=4 L=16 mult=2 m=2
XJ8 D8 G S B sky130_fd_pr__pfet_g5v0d10v5 W=4 L=16 mult=2 m=2
XDUM9 S B B B sky130_fd_pr__pfet_g5v0d10v5 W=4 L=16 mult=2 m=2
.ends irs_pmir
