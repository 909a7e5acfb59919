* irs_tmir: written by sicmatch 0.2 from the call
* sic::mirror -dev nfet_g5v0d10v5 -w 2 -l 4 -ratio {1 4 12} -nf 2 -pattern centroid -dummies 1 -name irs_tmir
.subckt irs_tmir D0 D1 D2 G S B
XA0 D0 G S B sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 mult=2 m=2
XB1 D1 G S B sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 mult=8 m=8
XDUM2 D2 B B B sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 mult=2 m=2
XC3 D2 G S B sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 mult=24 m=24
.ends irs_tmir
