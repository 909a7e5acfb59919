* pt_pair: written by sicmatch 0.2 from the call
* sic::pair -dev pfet_g5v0d10v5 -w 4 -l 1 -nf 8 -pattern ABBA -dummies 2 -name pt_pair
.subckt pt_pair DA DB GA GB S B
XDUM0 B B B B sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 mult=1 m=1
XDUM1 DA B B B sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 mult=1 m=1
XA2 DA GA S B sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 mult=8 m=8
XDUM3 DB B B B sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 mult=1 m=1
XDUM4 DB B DA B sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 mult=1 m=1
XB5 DB GB S B sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 mult=8 m=8
.ends pt_pair
