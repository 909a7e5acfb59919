* caparray_cap_mim_m3_1_10x10_C_4_D_2_r1: written by sicmatch 0.2 from the call
* sic::caparray -dev cap_mim_m3_1 -unit 10x10 -groups {C 4 D 2} -rows 1 -pattern centroid -name caparray_cap_mim_m3_1_10x10_C_4_D_2_r1
.subckt caparray_cap_mim_m3_1_10x10_C_4_D_2_r1 C BOT
XCD_0 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=1
XCC_1 C BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=1
XCC_2 C BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=1
XCC_3 C BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=1
XCC_4 C BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=1
XCD_5 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=1
.ends caparray_cap_mim_m3_1_10x10_C_4_D_2_r1
