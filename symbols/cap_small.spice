* cap_small: written by sicmatch 0.2 from the call
* sic::caparray -dev cap_mim_m3_1 -unit 4x4 -groups {A 2 B 2 D 4} -rows 1 -pattern centroid -name cap_small
.subckt cap_small A B BOT
XCD_0 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=4 L=4 m=1
XCD_1 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=4 L=4 m=1
XCB_2 B BOT sky130_fd_pr__cap_mim_m3_1 W=4 L=4 m=1
XCA_3 A BOT sky130_fd_pr__cap_mim_m3_1 W=4 L=4 m=1
XCA_4 A BOT sky130_fd_pr__cap_mim_m3_1 W=4 L=4 m=1
XCB_5 B BOT sky130_fd_pr__cap_mim_m3_1 W=4 L=4 m=1
XCD_6 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=4 L=4 m=1
XCD_7 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=4 L=4 m=1
.ends cap_small
