* pair_small: written by sicmatch 0.2 from the call
* sic::pair -dev nfet_g5v0d10v5 -w 1 -l 0.5 -nf 2 -pattern ABAB -dummies 1 -name pair_small
.subckt pair_small DA DB GA GB S B
XDUM0 DA B B B sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 mult=1 m=1
XA1 DA GA S B sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 mult=2 m=2
XDUM2 DB B B B sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 mult=1 m=1
XB3 DB GB S B sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 mult=2 m=2
.ends pair_small
