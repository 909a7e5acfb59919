# A call that no drawn cell of ../area_table/lib matches (-unit 5x5).
sic::caparray -dev cap_mim_m3_1 -unit 5x5 -groups {A 2 B 2 D 4}
