* A stand-in for the reference mirror with its DC path and no capacitor: every drain
* reads no capacitance.
.subckt mirror_nfet_g5v0d10v5_w2_l2_r1_1_4_centroid D0 D1 D2 G S B
R0 D0 S 50k
.ends mirror_nfet_g5v0d10v5_w2_l2_r1_1_4_centroid
