* mirror_rows_mid: written by sicmatch 0.2 from the call
* sic::mirror -dev pfet_g5v0d10v5 -w 2 -l 1 -ratio {1 2 4 8} -nf 2 -pattern centroid -rows 3 -dummies 2 -name mirror_rows_mid
.subckt mirror_rows_mid D0 D1 D2 D3 G S B
XDUM0 B B B B sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1 mult=6 m=6
XA1 D0 G S B sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1 mult=2 m=2
XB2 D1 G S B sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1 mult=4 m=4
XC3 D2 G S B sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1 mult=8 m=8
XE4 D3 G S B sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1 mult=16 m=16
XDUM5 S B B B sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1 mult=62 m=62
.ends mirror_rows_mid
