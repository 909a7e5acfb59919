* irs_vocm: written by sicmatch 0.2 from the call
* sic::resarray -dev res_high_po_0p35 -units 10 -groups {VA 4 VB 4 D 2} -l 45 -pattern interdigit -connect {} -dummy_net SUB -name irs_vocm
.subckt irs_vocm VA_A VA_B VB_A VB_B SUB
XD_0 SUB SUB SUB sky130_fd_pr__res_high_po_0p35 W=0.35 L=45 mult=1
XVA_1 VA_A VA_n0 SUB sky130_fd_pr__res_high_po_0p35 W=0.35 L=45 mult=1
XVB_2 VB_A VB_n0 SUB sky130_fd_pr__res_high_po_0p35 W=0.35 L=45 mult=1
XVA_3 VA_n1 VA_n0 SUB sky130_fd_pr__res_high_po_0p35 W=0.35 L=45 mult=1
XVB_4 VB_n1 VB_n0 SUB sky130_fd_pr__res_high_po_0p35 W=0.35 L=45 mult=1
XVB_5 VB_n1 VB_n2 SUB sky130_fd_pr__res_high_po_0p35 W=0.35 L=45 mult=1
XVA_6 VA_n1 VA_n2 SUB sky130_fd_pr__res_high_po_0p35 W=0.35 L=45 mult=1
XVB_7 VB_B VB_n2 SUB sky130_fd_pr__res_high_po_0p35 W=0.35 L=45 mult=1
XVA_8 VA_B VA_n2 SUB sky130_fd_pr__res_high_po_0p35 W=0.35 L=45 mult=1
XD_9 SUB SUB SUB sky130_fd_pr__res_high_po_0p35 W=0.35 L=45 mult=1
.ends irs_vocm
