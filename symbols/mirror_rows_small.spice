* mirror_rows_small: written by sicmatch 0.2 from the call
* sic::mirror -dev nfet_g5v0d10v5 -w 1 -l 1 -ratio {1 1 2} -nf 2 -pattern centroid -rows 2 -dummies 1 -name mirror_rows_small
.subckt mirror_rows_small D0 D1 D2 G S B
XA0 D0 G S B sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 mult=2 m=2
XDUM1 D1 B B B sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 mult=2 m=2
XB2 D1 G S B sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 mult=2 m=2
XC3 D2 G S B sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 mult=4 m=4
XDUM4 S B B B sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 mult=14 m=14
.ends mirror_rows_small
