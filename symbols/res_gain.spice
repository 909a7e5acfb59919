* res_gain: written by sicmatch 0.2 from the call
* sic::resarray -dev res_high_po_1p41 -units 29 -groups {R1 9 R2 18 D 2} -l 4 -pattern interdigit -connect {R1 3s} -dummy_net SUB -name res_gain
.subckt res_gain R1_A R1_B R2_A R2_B SUB
XD_0 SUB SUB SUB sky130_fd_pr__res_high_po_1p41 W=1.41 L=4 mult=1
XR2_1 R2_A R2_n0 SUB sky130_fd_pr__res_high_po_1p41 W=1.41 L=4 mult=1
XR1_2 R1_A R1_n0 SUB sky130_fd_pr__res_high_po_1p41 W=1.41 L=4 mult=1
XR2_3 R2_n1 R2_n0 SUB sky130_fd_pr__res_high_po_1p41 W=1.41 L=4 mult=1
XR2_4 R2_n1 R2_n2 SUB sky130_fd_pr__res_high_po_1p41 W=1.41 L=4 mult=1
XR1_5 R1_n1 R1_n0 SUB sky130_fd_pr__res_high_po_1p41 W=1.41 L=4 mult=1
XR2_6 R2_n3 R2_n2 SUB sky130_fd_pr__res_high_po_1p41 W=1.41 L=4 mult=1
XR2_7 R2_n3 R2_n4 SUB sky130_fd_pr__res_high_po_1p41 W=1.41 L=4 mult=1
XR1_8 R1_n1 R1_B SUB sky130_fd_pr__res_high_po_1p41 W=1.41 L=4 mult=1
XR2_9 R2_n5 R2_n4 SUB sky130_fd_pr__res_high_po_1p41 W=1.41 L=4 mult=1
XR2_10 R2_n5 R2_n6 SUB sky130_fd_pr__res_high_po_1p41 W=1.41 L=4 mult=1
XR1_11 R1_A R1_n3 SUB sky130_fd_pr__res_high_po_1p41 W=1.41 L=4 mult=1
XR2_12 R2_n7 R2_n6 SUB sky130_fd_pr__res_high_po_1p41 W=1.41 L=4 mult=1
XR2_13 R2_n7 R2_n8 SUB sky130_fd_pr__res_high_po_1p41 W=1.41 L=4 mult=1
XR1_14 R1_n4 R1_n3 SUB sky130_fd_pr__res_high_po_1p41 W=1.41 L=4 mult=1
XR2_15 R2_n9 R2_n8 SUB sky130_fd_pr__res_high_po_1p41 W=1.41 L=4 mult=1
XR2_16 R2_n9 R2_n10 SUB sky130_fd_pr__res_high_po_1p41 W=1.41 L=4 mult=1
XR1_17 R1_n4 R1_B SUB sky130_fd_pr__res_high_po_1p41 W=1.41 L=4 mult=1
XR2_18 R2_n11 R2_n10 SUB sky130_fd_pr__res_high_po_1p41 W=1.41 L=4 mult=1
XR2_19 R2_n11 R2_n12 SUB sky130_fd_pr__res_high_po_1p41 W=1.41 L=4 mult=1
XR1_20 R1_A R1_n6 SUB sky130_fd_pr__res_high_po_1p41 W=1.41 L=4 mult=1
XR2_21 R2_n13 R2_n12 SUB sky130_fd_pr__res_high_po_1p41 W=1.41 L=4 mult=1
XR2_22 R2_n13 R2_n14 SUB sky130_fd_pr__res_high_po_1p41 W=1.41 L=4 mult=1
XR1_23 R1_n7 R1_n6 SUB sky130_fd_pr__res_high_po_1p41 W=1.41 L=4 mult=1
XR2_24 R2_n15 R2_n14 SUB sky130_fd_pr__res_high_po_1p41 W=1.41 L=4 mult=1
XR2_25 R2_n15 R2_n16 SUB sky130_fd_pr__res_high_po_1p41 W=1.41 L=4 mult=1
XR1_26 R1_n7 R1_B SUB sky130_fd_pr__res_high_po_1p41 W=1.41 L=4 mult=1
XR2_27 R2_B R2_n16 SUB sky130_fd_pr__res_high_po_1p41 W=1.41 L=4 mult=1
XD_28 SUB SUB SUB sky130_fd_pr__res_high_po_1p41 W=1.41 L=4 mult=1
.ends res_gain
