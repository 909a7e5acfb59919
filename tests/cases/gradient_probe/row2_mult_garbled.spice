* row2, extracted by Magic (written by tests/cases/gradient/make_cases.py)
.subckt row2 iout_p iout_n b0 b1 ibias vdd vss
X0 ibias ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.925 pd=5.37 as=0.925 ps=5.37 w=5 l=7
X1 d0 ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 m=abc ad=0.925 pd=5.37 as=0.925 ps=5.37 w=5 l=7
X2 vss ibias d1 vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.925 pd=5.37 as=0.925 ps=5.37 w=5 l=7
X3 d1 ibias vss vss sky130_fd_pr__nfet_g5v0d10v5
+ ad=0.925 pd=5.37 as=0.925 ps=5.37 w=5 l=7
X4 d0 b0 iout_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
X5 d1 b1 iout_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
C0 d0 vss 1.2f
.ends
