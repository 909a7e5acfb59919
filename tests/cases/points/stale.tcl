# A named call whose drawn cell was drawn with -w 1 (a drawing out of date).
sic::pair -dev nfet_g5v0d10v5 -w 2 -l 0.5 -nf 2 -pattern ABAB -dummies 1 -name pa
