* caparray_cap_mim_m3_1_4x4_A_2_B_2_D_4_r1: written by sicmatch 0.1 from the call
* sic::caparray -dev cap_mim_m3_1 -unit 4x4 -groups {A 2 B 2 D 4} -rows 1 -pattern centroid -name caparray_cap_mim_m3_1_4x4_A_2_B_2_D_4_r1
.subckt caparray_cap_mim_m3_1_4x4_A_2_B_2_D_4_r1 A B BOT
.ends caparray_cap_mim_m3_1_4x4_A_2_B_2_D_4_r1
