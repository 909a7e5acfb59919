# Comments only: no point.

# sic::pair -dev nfet_g5v0d10v5 -name pa
