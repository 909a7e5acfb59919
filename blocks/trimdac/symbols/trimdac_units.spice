* trimdac_units: written by sicmatch 0.2 from the call
* sic::mirror -dev nfet_g5v0d10v5 -w 5 -l 7 -ratio {1 1 2 4 8 16 32} -nf 2 -pattern centroid -rows 8 -dummies 1 -name trimdac_units
.subckt trimdac_units D0 D1 D2 D3 D4 D5 D6 G S B
XA0 D0 G S B sky130_fd_pr__nfet_g5v0d10v5 W=5 L=7 mult=2 m=2
XB1 D1 G S B sky130_fd_pr__nfet_g5v0d10v5 W=5 L=7 mult=2 m=2
XC2 D2 G S B sky130_fd_pr__nfet_g5v0d10v5 W=5 L=7 mult=4 m=4
XE3 D3 G S B sky130_fd_pr__nfet_g5v0d10v5 W=5 L=7 mult=8 m=8
XF4 D4 G S B sky130_fd_pr__nfet_g5v0d10v5 W=5 L=7 mult=16 m=16
XG5 D5 G S B sky130_fd_pr__nfet_g5v0d10v5 W=5 L=7 mult=32 m=32
XH6 D6 G S B sky130_fd_pr__nfet_g5v0d10v5 W=5 L=7 mult=64 m=64
XDUM7 S B B B sky130_fd_pr__nfet_g5v0d10v5 W=5 L=7 mult=52 m=52
.ends trimdac_units
