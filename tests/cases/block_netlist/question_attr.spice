** a block netlist as tools/netlist.sh writes it: top blk, a child, a primitive's subcircuit
.subckt blk a b vdd vss
*.PININFO a:I b:O vdd:B vss:B
x1 a n1 vdd vss child
XM1 b n1 vss vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=?
Xnf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' mult=1 m=1
.ends

* expanding   symbol:  child.sym # of pins=4
.subckt child in out vdd vss
xp out out in vdd prim
XR1 out vss vss sky130_fd_pr__res_high_po_0p35 L=20 mult=1 m=1
XC1 out vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
.ends

* prim: written by sicmatch 0.2 from the call
.subckt prim D0 D1 G B
XA0 D0 G B B sky130_fd_pr__pfet_g5v0d10v5 W=2 L=8 m=2
XB1 D1 G B B sky130_fd_pr__pfet_g5v0d10v5 W=2 L=8 m=2
.ends prim
.end
