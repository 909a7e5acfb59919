* mirror_small: written by sicmatch 0.2 from the call
* sic::mirror -dev pfet_g5v0d10v5 -w 1 -l 1 -ratio {1 2} -nf 1 -pattern interdigit -dummies 1 -name mirror_small
.subckt mirror_small D0 D1 G S B
XA0 D0 G S B sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 mult=1 m=1
XDUM1 D1 B B B sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 mult=1 m=1
XB2 D1 G S B sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 mult=2 m=2
XDUM3 S B B B sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 mult=1 m=1
.ends mirror_small
