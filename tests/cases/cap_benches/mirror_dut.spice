* An ideal stand-in for the reference mirror in the bench tb_mirror_cap: 50 kohm from D0
* to S, so that the diode-connected copy sits at 1 V on 20 uA; a capacitor from each
* drain to S (.param cd0 cd1 cd2, set by the test); 0.5 fF from D0 to G, which counts
* in C(D0).
.subckt mirror_nfet_g5v0d10v5_w2_l2_r1_1_4_centroid D0 D1 D2 G S B
R0 D0 S 50k
CD0 D0 S {cd0}
CD1 D1 S {cd1}
CD2 D2 S {cd2}
CX D0 G 0.5f
.ends mirror_nfet_g5v0d10v5_w2_l2_r1_1_4_centroid
