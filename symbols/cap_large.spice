* cap_large: written by sicmatch 0.2 from the call
* sic::caparray -dev cap_mim_m3_1 -unit 5x5 -groups {A 4 B 4 C 8 D 20} -rows 6 -pattern centroid -name cap_large
.subckt cap_large A B C BOT
XCD_0 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=1
XCD_1 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=1
XCD_2 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=1
XCD_3 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=1
XCD_4 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=1
XCD_5 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=1
XCD_6 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=1
XCC_7 C BOT sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=1
XCA_8 A BOT sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=1
XCC_9 C BOT sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=1
XCB_10 B BOT sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=1
XCD_11 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=1
XCD_12 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=1
XCC_13 C BOT sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=1
XCA_14 A BOT sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=1
XCC_15 C BOT sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=1
XCB_16 B BOT sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=1
XCD_17 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=1
XCD_18 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=1
XCB_19 B BOT sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=1
XCC_20 C BOT sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=1
XCA_21 A BOT sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=1
XCC_22 C BOT sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=1
XCD_23 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=1
XCD_24 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=1
XCB_25 B BOT sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=1
XCC_26 C BOT sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=1
XCA_27 A BOT sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=1
XCC_28 C BOT sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=1
XCD_29 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=1
XCD_30 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=1
XCD_31 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=1
XCD_32 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=1
XCD_33 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=1
XCD_34 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=1
XCD_35 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=1
.ends cap_large
