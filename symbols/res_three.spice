* res_three: written by sicmatch 0.2 from the call
* sic::resarray -dev res_high_po_0p69 -units 14 -groups {A 4 B 4 C 4 D 2} -l 2 -pattern interdigit -connect {} -dummy_net SUB -name res_three
.subckt res_three A_A A_B B_A B_B C_A C_B SUB
XD_0 SUB SUB SUB sky130_fd_pr__res_high_po_0p69 W=0.69 L=2 mult=1
XA_1 A_A A_n0 SUB sky130_fd_pr__res_high_po_0p69 W=0.69 L=2 mult=1
XB_2 B_A B_n0 SUB sky130_fd_pr__res_high_po_0p69 W=0.69 L=2 mult=1
XC_3 C_A C_n0 SUB sky130_fd_pr__res_high_po_0p69 W=0.69 L=2 mult=1
XA_4 A_n1 A_n0 SUB sky130_fd_pr__res_high_po_0p69 W=0.69 L=2 mult=1
XB_5 B_n1 B_n0 SUB sky130_fd_pr__res_high_po_0p69 W=0.69 L=2 mult=1
XC_6 C_n1 C_n0 SUB sky130_fd_pr__res_high_po_0p69 W=0.69 L=2 mult=1
XC_7 C_n1 C_n2 SUB sky130_fd_pr__res_high_po_0p69 W=0.69 L=2 mult=1
XB_8 B_n1 B_n2 SUB sky130_fd_pr__res_high_po_0p69 W=0.69 L=2 mult=1
XA_9 A_n1 A_n2 SUB sky130_fd_pr__res_high_po_0p69 W=0.69 L=2 mult=1
XC_10 C_B C_n2 SUB sky130_fd_pr__res_high_po_0p69 W=0.69 L=2 mult=1
XB_11 B_B B_n2 SUB sky130_fd_pr__res_high_po_0p69 W=0.69 L=2 mult=1
XA_12 A_B A_n2 SUB sky130_fd_pr__res_high_po_0p69 W=0.69 L=2 mult=1
XD_13 SUB SUB SUB sky130_fd_pr__res_high_po_0p69 W=0.69 L=2 mult=1
.ends res_three
