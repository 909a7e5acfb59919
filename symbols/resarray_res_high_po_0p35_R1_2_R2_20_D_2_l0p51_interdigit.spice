* resarray_res_high_po_0p35_R1_2_R2_20_D_2_l0p51_interdigit: written by sicmatch 0.2 from the call
* sic::resarray -dev res_high_po_0p35 -units 24 -groups {R1 2 R2 20 D 2} -l 0.51 -pattern interdigit -connect {} -dummy_net SUB -name resarray_res_high_po_0p35_R1_2_R2_20_D_2_l0p51_interdigit
.subckt resarray_res_high_po_0p35_R1_2_R2_20_D_2_l0p51_interdigit R1_A R1_B R2_A R2_B SUB
XD_0 SUB SUB SUB sky130_fd_pr__res_high_po_0p35 W=0.35 L=0.51 mult=1
XR2_1 R2_A R2_n0 SUB sky130_fd_pr__res_high_po_0p35 W=0.35 L=0.51 mult=1
XR2_2 R2_n1 R2_n0 SUB sky130_fd_pr__res_high_po_0p35 W=0.35 L=0.51 mult=1
XR2_3 R2_n1 R2_n2 SUB sky130_fd_pr__res_high_po_0p35 W=0.35 L=0.51 mult=1
XR2_4 R2_n3 R2_n2 SUB sky130_fd_pr__res_high_po_0p35 W=0.35 L=0.51 mult=1
XR2_5 R2_n3 R2_n4 SUB sky130_fd_pr__res_high_po_0p35 W=0.35 L=0.51 mult=1
XR1_6 R1_A R1_n0 SUB sky130_fd_pr__res_high_po_0p35 W=0.35 L=0.51 mult=1
XR2_7 R2_n5 R2_n4 SUB sky130_fd_pr__res_high_po_0p35 W=0.35 L=0.51 mult=1
XR2_8 R2_n5 R2_n6 SUB sky130_fd_pr__res_high_po_0p35 W=0.35 L=0.51 mult=1
XR2_9 R2_n7 R2_n6 SUB sky130_fd_pr__res_high_po_0p35 W=0.35 L=0.51 mult=1
XR2_10 R2_n7 R2_n8 SUB sky130_fd_pr__res_high_po_0p35 W=0.35 L=0.51 mult=1
XR2_11 R2_n9 R2_n8 SUB sky130_fd_pr__res_high_po_0p35 W=0.35 L=0.51 mult=1
XR2_12 R2_n9 R2_n10 SUB sky130_fd_pr__res_high_po_0p35 W=0.35 L=0.51 mult=1
XR2_13 R2_n11 R2_n10 SUB sky130_fd_pr__res_high_po_0p35 W=0.35 L=0.51 mult=1
XR2_14 R2_n11 R2_n12 SUB sky130_fd_pr__res_high_po_0p35 W=0.35 L=0.51 mult=1
XR2_15 R2_n13 R2_n12 SUB sky130_fd_pr__res_high_po_0p35 W=0.35 L=0.51 mult=1
XR2_16 R2_n13 R2_n14 SUB sky130_fd_pr__res_high_po_0p35 W=0.35 L=0.51 mult=1
XR1_17 R1_B R1_n0 SUB sky130_fd_pr__res_high_po_0p35 W=0.35 L=0.51 mult=1
XR2_18 R2_n15 R2_n14 SUB sky130_fd_pr__res_high_po_0p35 W=0.35 L=0.51 mult=1
XR2_19 R2_n15 R2_n16 SUB sky130_fd_pr__res_high_po_0p35 W=0.35 L=0.51 mult=1
XR2_20 R2_n17 R2_n16 SUB sky130_fd_pr__res_high_po_0p35 W=0.35 L=0.51 mult=1
XR2_21 R2_n17 R2_n18 SUB sky130_fd_pr__res_high_po_0p35 W=0.35 L=0.51 mult=1
XR2_22 R2_B R2_n18 SUB sky130_fd_pr__res_high_po_0p35 W=0.35 L=0.51 mult=1
XD_23 SUB SUB SUB sky130_fd_pr__res_high_po_0p35 W=0.35 L=0.51 mult=1
.ends resarray_res_high_po_0p35_R1_2_R2_20_D_2_l0p51_interdigit
