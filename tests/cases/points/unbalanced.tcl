# A call with unbalanced braces.
sic::caparray -dev cap_mim_m3_1 -unit 4x4 -groups {A 2 B 2 D 4
