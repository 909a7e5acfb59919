* cap_twin: written by sicmatch 0.1 from the call
* sic::caparray -dev cap_mim_m3_1 -unit 4x4 -groups {A 2 B 2 D 4} -rows 1 -pattern centroid -name cap_twin
.subckt cap_twin A B BOT
.ends cap_twin
