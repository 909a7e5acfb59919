* irs_bnmir: written by sicmatch 0.2 from the call
* sic::mirror -dev nfet_g5v0d10v5 -w 2 -l 16 -ratio {1 1 1} -nf 2 -pattern centroid -dummies 1 -name irs_bnmir
.subckt irs_bnmir D0 D1 D2 G S B
XA0 D0 G S B sky130_fd_pr__nfet_g5v0d10v5 W=2 L=16 mult=2 m=2
XB1 D1 G S B sky130_fd_pr__nfet_g5v0d10v5 W=2 L=16 mult=2 m=2
XC2 D2 G S B sky130_fd_pr__nfet_g5v0d10v5 W=2 L=16 mult=2 m=2
XDUM3 S B B B sky130_fd_pr__nfet_g5v0d10v5 W=2 L=16 mult=2 m=2
.ends irs_bnmir
