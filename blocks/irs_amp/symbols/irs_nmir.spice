* irs_nmir: written by sicmatch 0.2 from the call
* sic::mirror -dev nfet_g5v0d10v5 -w 2 -l 16 -ratio {5 3 1 1 10 1} -nf 2 -pattern centroid -dummies 1 -name irs_nmir
.subckt irs_nmir D0 D1 D2 D3 D4 D5 G S B
XA0 D0 G S B sky130_fd_pr__nfet_g5v0d10v5 W=2 L=16 mult=10 m=10
XB1 D1 G S B sky130_fd_pr__nfet_g5v0d10v5 W=2 L=16 mult=6 m=6
XC2 D2 G S B sky130_fd_pr__nfet_g5v0d10v5 W=2 L=16 mult=2 m=2
XE3 D3 G S B sky130_fd_pr__nfet_g5v0d10v5 W=2 L=16 mult=2 m=2
XF4 D4 G S B sky130_fd_pr__nfet_g5v0d10v5 W=2 L=16 mult=20 m=20
XG5 D5 G S B sky130_fd_pr__nfet_g5v0d10v5 W=2 L=16 mult=2 m=2
XDUM6 S B B B sky130_fd_pr__nfet_g5v0d10v5 W=2 L=16 mult=2 m=2
.ends irs_nmir
