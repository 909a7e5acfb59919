# A named call whose cell ../area_table/lib does not hold.
sic::pair -dev nfet_g5v0d10v5 -w 1 -l 0.5 -nf 2 -pattern ABAB -dummies 1 -name pb
