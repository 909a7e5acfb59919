* the prototype's structure, cut down: amp -> ccii -> the pairs' kit devices (test input)
.subckt ccii y x z iref vdd vss
XLS1 vdd y yl vss sky130_fd_pr__nfet_g5v0d10v5 W=16 L=4 nf=1
XN2 yl nref vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1 m=1
XNA a1 y tn vss sky130_fd_pr__nfet_g5v0d10v5 W=48 L=3 nf=1
XNB a2 x tn vss sky130_fd_pr__nfet_g5v0d10v5 W=48 L=3 nf=1
XPA b1 yl tp vdd sky130_fd_pr__pfet_g5v0d10v5 W=48 L=3 nf=1
XPB b2 xl tp vdd sky130_fd_pr__pfet_g5v0d10v5 W=48 L=3 nf=1
.ends
.subckt amp y1 y2 outp outn vdd vss
XC1 y1 x1 z1 ir1 vdd vss ccii
XC2 y2 x2 z2 ir2 vdd vss ccii
.ends
