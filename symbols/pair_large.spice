* pair_large: written by sicmatch 0.2 from the call
* sic::pair -dev nfet_g5v0d10v5 -w 2 -l 1 -nf 16 -pattern ABBA -dummies 2 -name pair_large
.subckt pair_large DA DB GA GB S B
XDUM0 B B B B sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 mult=1 m=1
XDUM1 DA B B B sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 mult=1 m=1
XA2 DA GA S B sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 mult=16 m=16
XDUM3 DB B B B sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 mult=1 m=1
XDUM4 DB B DA B sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 mult=1 m=1
XB5 DB GB S B sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 mult=16 m=16
.ends pair_large
