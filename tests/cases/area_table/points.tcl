# Points of the tests of tools/points.py and tools/area_table.py: one named, one named by
# the library from its parameters (its cell found by the header call of lib/*.spice).
sic::pair -dev nfet_g5v0d10v5 -w 1 -l 0.5 -nf 2 -pattern ABAB -dummies 1 -name pa
sic::caparray -dev cap_mim_m3_1 -unit 4x4 -groups {A 2 B 2 D 4}
