* the block's structure, cut down: irs_amp -> ccii -> library primitives (test input)
.subckt irs_npair DA DB GA GB S B
XDUM0 B B B B sky130_fd_pr__nfet_g5v0d10v5 W=6 L=3 m=1
XA1 DA GA S B sky130_fd_pr__nfet_g5v0d10v5 W=6 L=3 m=8
XB2 DB GB S B sky130_fd_pr__nfet_g5v0d10v5 W=6 L=3 m=8
.ends irs_npair
.subckt irs_ppair DA DB GA GB S B
XA1 DA GA S B sky130_fd_pr__pfet_g5v0d10v5 W=6 L=3 m=8
XB2 DB GB S B sky130_fd_pr__pfet_g5v0d10v5 W=6 L=3
+ m=8
.ends irs_ppair
.subckt irs_nmir D0 D1 D2 D3 D4 D5 G S B
XA0 D0 G S B sky130_fd_pr__nfet_g5v0d10v5 W=1 L=8 m=10
XC2 D2 G S B sky130_fd_pr__nfet_g5v0d10v5 W=1 L=8 m=2
.ends irs_nmir
.subckt ccii y x z iref vdd vss
xnp a1 a2 y x tn vss irs_npair
xpp b1 b2 yl xl tp vdd irs_ppair
xnm nref tn yl xl f vcp nref vss vss irs_nmir
.ends ccii
.subckt irs_amp y1 y2 outp outn iout_p iout_n vdd vss
xc1 y1 x1 z1 ir1 vdd vss ccii
xc2 y2 x2 z2 ir2 vdd vss ccii
.ends irs_amp
