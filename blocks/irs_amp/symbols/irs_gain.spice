* irs_gain: written by sicmatch 0.2 from the call
* sic::resarray -dev res_high_po_1p41 -units 14 -groups {R1 2 R2A 5 R2B 5 D 2} -l 86 -pattern interdigit -connect {R1 parallel} -dummy_net SUB -name irs_gain
.subckt irs_gain R1_A R1_B R2A_A R2A_B R2B_A R2B_B SUB
XD_0 SUB SUB SUB sky130_fd_pr__res_high_po_1p41 W=1.41 L=86 mult=1
XR2A_1 R2A_A R2A_n0 SUB sky130_fd_pr__res_high_po_1p41 W=1.41 L=86 mult=1
XR2B_2 R2B_A R2B_n0 SUB sky130_fd_pr__res_high_po_1p41 W=1.41 L=86 mult=1
XR1_3 R1_A R1_B SUB sky130_fd_pr__res_high_po_1p41 W=1.41 L=86 mult=1
XR2A_4 R2A_n1 R2A_n0 SUB sky130_fd_pr__res_high_po_1p41 W=1.41 L=86 mult=1
XR2B_5 R2B_n1 R2B_n0 SUB sky130_fd_pr__res_high_po_1p41 W=1.41 L=86 mult=1
XR2A_6 R2A_n1 R2A_n2 SUB sky130_fd_pr__res_high_po_1p41 W=1.41 L=86 mult=1
XR2B_7 R2B_n1 R2B_n2 SUB sky130_fd_pr__res_high_po_1p41 W=1.41 L=86 mult=1
XR2B_8 R2B_n3 R2B_n2 SUB sky130_fd_pr__res_high_po_1p41 W=1.41 L=86 mult=1
XR2A_9 R2A_n3 R2A_n2 SUB sky130_fd_pr__res_high_po_1p41 W=1.41 L=86 mult=1
XR1_10 R1_A R1_B SUB sky130_fd_pr__res_high_po_1p41 W=1.41 L=86 mult=1
XR2B_11 R2B_n3 R2B_B SUB sky130_fd_pr__res_high_po_1p41 W=1.41 L=86 mult=1
XR2A_12 R2A_n3 R2A_B SUB sky130_fd_pr__res_high_po_1p41 W=1.41 L=86 mult=1
XD_13 SUB SUB SUB sky130_fd_pr__res_high_po_1p41 W=1.41 L=86 mult=1
.ends irs_gain
