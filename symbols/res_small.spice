* res_small: written by sicmatch 0.2 from the call
* sic::resarray -dev res_high_po_0p69 -units 6 -groups {A 2 B 2 D 2} -l 2 -pattern centroid -connect {} -dummy_net SUB -name res_small
.subckt res_small A_A A_B B_A B_B SUB
XD_0 SUB SUB SUB sky130_fd_pr__res_high_po_0p69 W=0.69 L=2 mult=1
XA_1 A_A A_n0 SUB sky130_fd_pr__res_high_po_0p69 W=0.69 L=2 mult=1
XB_2 B_A B_n0 SUB sky130_fd_pr__res_high_po_0p69 W=0.69 L=2 mult=1
XB_3 B_B B_n0 SUB sky130_fd_pr__res_high_po_0p69 W=0.69 L=2 mult=1
XA_4 A_B A_n0 SUB sky130_fd_pr__res_high_po_0p69 W=0.69 L=2 mult=1
XD_5 SUB SUB SUB sky130_fd_pr__res_high_po_0p69 W=0.69 L=2 mult=1
.ends res_small
