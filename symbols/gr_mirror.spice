* gr_mirror: written by sicmatch 0.2 from the call
* sic::guardring -around mirror_nfet_g5v0d10v5_w2_l2_r1_1_4_centroid -kind ndiff_psub -shield none -body B -gap 1.2 -shield_margin 0.1 -name gr_mirror
.subckt gr_mirror D0 D1 D2 G S B NWELL
X1 D0 D1 D2 G S B mirror_nfet_g5v0d10v5_w2_l2_r1_1_4_centroid
.ends gr_mirror

* mirror_nfet_g5v0d10v5_w2_l2_r1_1_4_centroid: written by sicmatch 0.2 from the call
* sic::mirror -dev nfet_g5v0d10v5 -w 2 -l 2 -ratio {1 1 4} -nf 2 -pattern centroid -dummies 1 -name mirror_nfet_g5v0d10v5_w2_l2_r1_1_4_centroid
.subckt mirror_nfet_g5v0d10v5_w2_l2_r1_1_4_centroid D0 D1 D2 G S B
XA0 D0 G S B sky130_fd_pr__nfet_g5v0d10v5 W=2 L=2 mult=2 m=2
XB1 D1 G S B sky130_fd_pr__nfet_g5v0d10v5 W=2 L=2 mult=2 m=2
XC2 D2 G S B sky130_fd_pr__nfet_g5v0d10v5 W=2 L=2 mult=8 m=8
XDUM3 S B B B sky130_fd_pr__nfet_g5v0d10v5 W=2 L=2 mult=2 m=2
.ends mirror_nfet_g5v0d10v5_w2_l2_r1_1_4_centroid
