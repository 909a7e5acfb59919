* irs_ppair: written by sicmatch 0.2 from the call
* sic::pair -dev pfet_g5v0d10v5 -w 6 -l 3 -nf 8 -pattern ABBA -dummies 2 -name irs_ppair
.subckt irs_ppair DA DB GA GB S B
XDUM0 B B B B sky130_fd_pr__pfet_g5v0d10v5 W=6 L=3 mult=1 m=1
XDUM1 DA B B B sky130_fd_pr__pfet_g5v0d10v5 W=6 L=3 mult=1 m=1
XA2 DA GA S B sky130_fd_pr__pfet_g5v0d10v5 W=6 L=3 mult=8 m=8
XDUM3 DB B B B sky130_fd_pr__pfet_g5v0d10v5 W=6 L=3 mult=1 m=1
XDUM4 DB B DA B sky130_fd_pr__pfet_g5v0d10v5 W=6 L=3 mult=1 m=1
XB5 DB GB S B sky130_fd_pr__pfet_g5v0d10v5 W=6 L=3 mult=8 m=8
.ends irs_ppair
